"""Track assignment."""

import copy

import pytest

from colser.layout.fold import Finger
from colser.layout.order import Column, Placed, Sequence, Slot
from colser.layout.route import (Pin, Plan, RouteError, Router, Segment, Track, chain, collect, contact_pad, drawn_spans,
                          landing, metal, reach)
from colser.layout.rules import metal1_clear, metal1_gap, rule, strap_width
from colser.layout.template import Rows

ROWS = Rows()


def column(n_gate=None, p_gate=None):
    n = Placed(Finger("MN", 0, "n", n_gate, "a", "b", 0.5, 0.13), "a", "b") if n_gate else None
    p = Placed(Finger("MP", 0, "p", p_gate, "a", "b", 0.9, 0.13), "a", "b") if p_gate else None
    return Column(n, p)


def full(n_width, p_width):
    return Column(Placed(Finger("MN", 0, "n", "a", "x", "y", n_width, 0.13), "x", "y"),
                  Placed(Finger("MP", 0, "p", "a", "x", "y", p_width, 0.13), "x", "y"))


def lands(pin):
    return [landing(pin, track, ROWS) for track in ROWS.trunks]


def split_sequence(n_gate="a", p_gate="b"):
    """One split column between two crossing straps, x on its left and y on its right."""
    split = Column(Placed(Finger("MN", 0, "n", n_gate, "x", "y", 0.5, 0.13), "x", "y"),
                   Placed(Finger("MP", 0, "p", p_gate, "x", "y", 0.9, 0.13), "x", "y"))
    return Sequence([split], [Slot(n_right="x", p_right="x"), Slot(n_left="y", p_left="y")])


def default_order(cell, folder):
    """The default order of a cell and its route, which the router tests below were worked out on."""
    from colser.layout.cellinput import read_input
    from colser.layout.fold import fold
    from colser.netlist import read_cdl
    from colser.layout.order import order

    circuit = read_cdl(folder / f"{cell}.cdl", cell)
    options = read_input(folder / f"{cell}.toml", cell, circuit)
    sequence = order(fold(circuit.devices, ROWS), circuit, options["pairs"])
    ports = [port for port in circuit.ports if port not in ("VDD", "VSS")]
    router = Router(sequence, ROWS, ports)
    return {"sequence": sequence, "ports": ports, "plan": router.route(), "rounds": router.rounds}


def case(cell):
    from conftest import CASES as FOLDER

    return default_order(cell, FOLDER / "cells")


def cross_case():
    return case("hzinv_cross_case")


def nand_case():
    return case("nand2_case")


@pytest.fixture(scope="module")
def hzinv_default():
    from conftest import ROOT

    return default_order("hzinv_1", ROOT / "cells")


def segments(plan):
    """Each segment as (net, layer, y, pins), a pin as (kind, position, row, side)."""
    return [(s.net, s.track.layer, s.track.y, [(p.kind, p.position, p.row, p.side) for p in s.pins])
            for s in plan.segments]


def pads(plan):
    return [(p.net, p.position, p.row, p.pad) for p in plan.pins if p.kind == "gate"]


# Landing on each trunk

def test_contacts_land_on_their_rows_and_reach_the_band_by_extension():
    # 0.84 um is the only trunk over the N row, 2.52 and 2.94 um over the P row
    assert lands(Pin("x", "contact", 2, "n")) == [0, 1, 1, 1, None, None]
    assert lands(Pin("x", "contact", 2, "p")) == [None, 1, 1, 1, 0, 0]
    assert lands(Pin("x", "cross", 2, "np")) == [0] * 6


def test_gate_pads_land_on_every_trunk():
    # Narrow fingers take a pad on any of the three rows, stretched out of the band to the outer trunks
    assert lands(Pin("a", "gate", 1, "np", column=column("a", "a"))) == [3, 0, 0, 0, 3, 3]
    # Wider ones only on the middle row, whose pad stretches to the others
    assert lands(Pin("a", "gate", 1, "np", column=full(0.565, 0.985))) == [3, 1, 0, 1, 3, 3]
    # A lone N finger too wide for the low row
    lone = Column(Placed(Finger("MN", 0, "n", "a", "x", "y", 0.9, 0.13), "x", "y"), None)
    assert lands(Pin("a", "gate", 1, "n", column=lone)) == [3, 1, 0, 0, 3, 3]


def test_split_pads_reach_the_middle_track_and_stop_short_of_each_other():
    # Each pad may stretch across the band as far as the middle track, and never to the other's row
    split_n = Pin("a", "gate", 1, "n", column=column("a", "b"))
    split_p = Pin("b", "gate", 1, "p", column=column("a", "b"))
    assert lands(split_n) == [3, 0, 1, None, None, None]
    assert lands(split_p) == [None, None, 1, 0, 3, 3]


def test_metal_lists_every_pad_row_cheapest_first():
    pin = Pin("a", "gate", 1, "np", column=column("a", "a"))
    # A pad stretched to another row starts from its own contact
    assert metal(pin, [(1.26, True)], ROWS) == [("low", [(1.155, 1.47)], 0), ("mid", [(1.155, 1.76)], 1),
                                               ("high", [(1.155, 2.18)], 1)]
    # Below the band every row costs the same, and the pad rows keep their order
    assert metal(pin, [(0.84, True)], ROWS) == [("mid", [(0.735, 1.76)], 3), ("low", [(0.735, 1.34)], 3),
                                               ("high", [(0.735, 2.18)], 3)]
    # A via and a run on one pad stretch it to both
    assert metal(pin, [(1.26, False), (2.52, True)], ROWS)[0] == ("mid", [(1.155, 2.625)], 3)


def test_contact_metal_covers_every_height_it_needs():
    n = Pin("x", "contact", 2, "n")
    assert metal(n, [], ROWS) == [("", [], 0)]
    assert metal(n, [(0.84, True)], ROWS) == [("", [], 0)]
    # A via ends in an endcap, a run on the side enclosure
    assert metal(n, [(0.84, True), (1.68, True)], ROWS) == [("", [(0.975, 1.825)], 1)]
    assert metal(n, [(1.68, False)], ROWS) == [("", [(0.975, 1.785)], 1)]
    assert metal(n, [(1.26, True), (2.1, False)], ROWS) == [("", [(0.975, 2.205)], 1)]
    assert metal(n, [(1.26, True), (2.52, True)], ROWS) is None
    p = Pin("x", "contact", 2, "p")
    assert metal(p, [(1.26, False), (1.26, True)], ROWS) == [("", [(1.115, 2.385)], 1)]
    assert metal(Pin("x", "cross", 2, "np"), [(0.84, True), (2.94, True)], ROWS) == [("", [(0.975, 2.385)], 0)]


def test_reach_gives_the_spans_of_the_cheapest_way():
    assert reach(Pin("x", "contact", 2, "n"), 0.84, ROWS) == []
    assert reach(Pin("x", "contact", 2, "n"), 1.68, ROWS) == [(0.975, 1.825)]
    assert reach(Pin("x", "contact", 2, "n"), 1.68, ROWS, via=False) == [(0.975, 1.785)]
    assert reach(Pin("x", "contact", 2, "n"), 2.52, ROWS) is None
    assert reach(Pin("x", "contact", 2, "p"), 1.26, ROWS) == [(1.115, 2.385)]
    assert reach(Pin("x", "cross", 2, "np"), 2.94, ROWS) == [(0.975, 2.385)]
    assert reach(Pin("a", "gate", 1, "np", column=column("a", "a")), 2.1, ROWS) == [(1.89, 2.205)]
    assert reach(Pin("a", "gate", 1, "n", column=column("a", "b")), 0.84, ROWS) == [(0.735, 1.34)]
    assert reach(Pin("b", "gate", 1, "p", column=column("a", "b")), 1.68, ROWS) == [(1.575, 2.18)]
    assert reach(Pin("b", "gate", 1, "p", column=column("a", "b")), 1.26, ROWS) is None


def test_a_pad_on_its_row_costs_nothing_and_stretched_in_the_band_costs_one():
    wide = Pin("a", "gate", 1, "np", column=full(0.565, 0.985))
    # A via on the middle row grows the pad to the wide middle pad
    assert metal(wide, [(1.68, True)], ROWS) == [("mid", [ROWS.band_metal("mid_pad")], 0)]
    # The middle pad stretched to the edge of the band, at the low pad's bottom and the high pad's top
    assert metal(wide, [(1.26, True)], ROWS) == [("mid", [(1.155, 1.76)], 1)]
    assert metal(wide, [(2.1, True)], ROWS) == [("mid", [(1.6, 2.205)], 1)]
    # 5 nm past either edge costs as much as a trunk outside the band
    assert metal(wide, [(1.255, True)], ROWS)[0][2] == 3
    assert metal(wide, [(2.105, True)], ROWS)[0][2] == 3


# Gate pads and the area rule

def test_a_contact_pad_encloses_the_gate_contact_on_its_row():
    from colser.layout.route import facing_pad

    # M1.c is 0, so the pad is exactly the contact
    half = rule("Cnt.a") / 2 + rule("M1.c")
    assert [contact_pad(name, ROWS) for name in ("low", "mid", "high")] == [(1.18, 1.34), (1.6, 1.76), (2.02, 2.18)]
    for name, y in (("low", ROWS.gate_low), ("mid", ROWS.gate_mid), ("high", ROWS.gate_high)):
        low, high = contact_pad(name, ROWS)
        assert round(y - low, 4) == round(high - y, 4) == half
        grown = ROWS.band_metal(f"{name}_pad")
        assert grown[0] <= low and high <= grown[1]

    # A split gate faces the other gate's contact, and a full column faces none
    assert facing_pad(Pin("a", "gate", 1, "n", column=column("a", "b")), ROWS) == contact_pad("high", ROWS)
    assert facing_pad(Pin("b", "gate", 1, "p", column=column("a", "b")), ROWS) == contact_pad("low", ROWS)
    assert facing_pad(Pin("a", "gate", 1, "np", column=column("a", "a")), ROWS) is None


def test_pads_with_one_row_stand_as_their_contacts():
    router = Router(split_sequence(), ROWS, ["a", "b"])
    assert router.standing[(1, "mid")] == [(contact_pad("low", ROWS), "a", ("gate", 1)),
                                           (contact_pad("high", ROWS), "b", ("gate", 1))]
    # A column whose pad may take any row claims nothing until it is routed
    assert Router(split_sequence("a", "a"), ROWS, ["a"]).standing == {
        (0, "right"): [(ROWS.band_metal("cross"), "x", ("cross", 0, "np", "right"))],
        (2, "left"): [(ROWS.band_metal("cross"), "y", ("cross", 2, "np", "left"))]}


def test_a_pad_that_meets_only_vias_grows_to_the_area_rule():
    pin = Pin("a", "gate", 1, "n", column=column("a", "b"))
    grown = ROWS.band_metal("low_pad")
    width = strap_width()
    assert (grown[1] - grown[0]) * width >= rule("M1.d")

    # Alone, or with a via on its own row, the pad grows to the low pad
    assert metal(pin, [], ROWS) == [("low", [grown], 0)]
    assert metal(pin, [(1.26, True)], ROWS) == [("low", [grown], 0)]

    # A via above the contact that leaves the span one grid step under M1.d grows the pad, and the
    # next step, past M1.d, leaves it as it is
    under, past = (1.18, 1.49), (1.18, 1.495)
    assert (under[1] - under[0]) * width < rule("M1.d") <= (past[1] - past[0]) * width
    assert metal(pin, [(1.385, True)], ROWS) == [("low", [(grown[0], under[1])], 1)]
    assert metal(pin, [(1.39, True)], ROWS) == [("low", [past], 1)]

    # The same below the contact, out of the band
    assert metal(pin, [(1.135, True)], ROWS) == [("low", [(1.03, grown[1])], 3)]
    assert metal(pin, [(1.13, True)], ROWS) == [("low", [(1.025, 1.34)], 3)]


def test_a_pad_that_meets_a_run_keeps_to_its_contact_and_the_run():
    pin = Pin("a", "gate", 1, "n", column=column("a", "b"))
    run = ROWS.band_metal("run", 1.26)

    # The run holds the area, with or without a via on the pad
    assert metal(pin, [(1.26, False)], ROWS) == [("low", [run], 0)]
    assert metal(pin, [(1.26, False), (1.26, True)], ROWS) == [("low", [run], 0)]
    assert (run[1] - run[0]) * strap_width() < rule("M1.d")

    # A run one grid step under M1.d from the contact leaves the pad as it is, and so does the next step
    assert metal(pin, [(1.385, False)], ROWS) == [("low", [(1.18, 1.49)], 1)]
    assert metal(pin, [(1.39, False)], ROWS) == [("low", [(1.18, 1.495)], 1)]

    # So a run on the next band track passes it, and not the grown pad
    assert metal1_clear(run, ROWS.band_metal("run", 1.68))
    assert not metal1_clear(ROWS.band_metal("low_pad"), ROWS.band_metal("run", 1.68))


# Split gates

def test_a_split_pad_keeps_m1b_from_the_facing_contact():
    split_n = Pin("a", "gate", 1, "n", column=column("a", "b"))
    split_p = Pin("b", "gate", 1, "p", column=column("a", "b"))
    low_top = contact_pad("low", ROWS)[1]
    high_bottom = contact_pad("high", ROWS)[0]
    side = rule("V1.a") / 2 + rule("V1.c")

    # The N pad stretched up to exactly M1.b under the high contact pad, and 5 nm further
    limit = round(high_bottom - rule("M1.b") - side, 4)
    assert limit == 1.735
    (way,) = metal(split_n, [(limit, True)], ROWS)
    assert way[0] == "low" and metal1_gap(way[1][0], contact_pad("high", ROWS)) == rule("M1.b")
    assert metal(split_n, [(round(limit + 0.005, 4), True)], ROWS) is None

    # The P pad stretched down to exactly M1.b over the low contact pad, and 5 nm further
    limit = round(low_top + rule("M1.b") + side, 4)
    assert limit == 1.625
    (way,) = metal(split_p, [(limit, True)], ROWS)
    assert way[0] == "high" and metal1_gap(way[1][0], contact_pad("low", ROWS)) == rule("M1.b")
    assert metal(split_p, [(round(limit - 0.005, 4), True)], ROWS) is None


def test_a_jogged_pad_stays_low_and_stretches_across_the_band():
    left = column("a", "b")
    right = column("b", "a")
    right.jog = "p_down"
    pin = Pin("b", "gate", 3, "n", column=right)
    # The P gate comes down to the jog and has no pad to keep away from
    assert lands(pin) == [3, 0, 1, 1, 3, 3]
    assert metal(pin, [(2.1, True)], ROWS) == [("low", [(1.18, 2.205)], 1)]
    assert metal(pin, [(1.26, True)], ROWS) == [("low", [(1.155, 1.47)], 0)]
    assert left.jog == ""


@pytest.mark.parametrize("p_track", [2.52, 2.94])
def test_split_pads_reach_the_outer_trunks_each_with_its_own_contact(p_track):
    from colser.layout.draw import assemble
    from colser.layout.place import Builder, Spacing, centre, compact, outline_width

    sequence = split_sequence()
    plan = Router(sequence, ROWS, ["a", "b"], {"a": 0.84, "b": p_track}).route()
    assert plan.stubs == {"a": 0.84, "b": p_track} and plan.segments == []
    assert [(p.net, p.pad, p.heights) for p in plan.pins if p.kind == "gate"] == [
        ("a", "low", ((0.84, True),)), ("b", "high", ((p_track, True),))]

    features = Builder(sequence, plan, ROWS).features()
    right = compact(features, Spacing())
    width = outline_width(right)
    centre(features, right, width)
    assemble("split", features, plan, ROWS, width, ["a", "b"], sequence)
    gate = next(f for f in features if f.kind == "gate")
    contacts = sorted((r.net, r.y0, r.y1) for r in gate.rects if r.layer == "cont_poly")
    metal1 = sorted((r.net, r.y0, r.y1) for r in gate.rects if r.layer == "m1")
    vias = sorted((r.net, round((r.y0 + r.y1) / 2, 3)) for r in gate.rects if r.layer == "v1")
    print(f"split pads to 0.84 and {p_track} um, {width} um wide: {metal1}")
    assert contacts == [("a", 1.18, 1.34), ("b", 2.02, 2.18)]
    # Each pad runs from its via to the far edge of its own contact
    assert metal1 == [("a", 0.735, 1.34), ("b", 2.02, round(p_track + 0.105, 4))]
    assert vias == [("a", 0.84), ("b", p_track)]
    assert metal1_gap(metal1[0][1:], metal1[1][1:]) >= rule("M1.b")


def test_split_pads_sit_on_their_own_rows_without_pins():
    plan = Router(split_sequence(), ROWS, ["a", "b"]).route()
    assert plan.stubs == {"a": 1.26, "b": 2.1}
    assert [p.pad for p in plan.pins if p.kind == "gate"] == ["low", "high"]


def test_a_split_pad_fixed_toward_the_other_is_refused():
    with pytest.raises(RouteError, match="port a finds no track for its pin"):
        Router(split_sequence(), ROWS, ["a", "b"], {"a": 2.52}).route()


def test_a_gate_net_on_both_pads_of_a_split_column_is_not_split():
    pins, _ = collect(split_sequence("a", "a"))
    assert [(p.net, p.kind, p.row) for p in pins if p.kind == "gate"] == [("a", "gate", "np")]


# Garbled sequences

def test_a_gate_tied_to_a_supply_is_refused():
    with pytest.raises(RouteError, match="tied to VSS"):
        collect(split_sequence("VSS", "b"))


def test_a_supply_on_the_wrong_row_is_refused():
    sequence = split_sequence()
    sequence.slots[0].n_right = "VDD"
    with pytest.raises(RouteError, match="VDD reaches the N row at position 0"):
        collect(sequence)


def test_a_pin_whose_heights_no_way_reaches_is_refused():
    pin = Pin("x", "contact", 2, "n", heights=((2.52, True),))
    with pytest.raises(RouteError, match="cannot reach its heights"):
        drawn_spans(pin, ROWS)
    pad = Pin("a", "gate", 1, "np", column=column("a", "a"), pad="side", heights=((1.26, True),))
    with pytest.raises(RouteError, match="from its side"):
        drawn_spans(pad, ROWS)


# Routes of the case cells

def test_hzinv_routes_every_net_on_a_band_run(hzinv_default):
    # Each input's pads meet its own run and keep to their contacts, so the other input's run and
    # the outputs' run pass them on the band tracks beside
    plan = hzinv_default["plan"]
    print(plan.routes(), hzinv_default["rounds"])
    assert segments(plan) == [
        ("A1", "m1", 1.26, [("gate", 1, "np", "mid"), ("gate", 5, "np", "mid")]),
        ("A2", "m1", 1.68, [("gate", 3, "np", "mid"), ("gate", 7, "np", "mid")]),
        ("Y1", "m1", 2.1, [("contact", 0, "n", "right"), ("contact", 4, "p", "left")]),
        ("Y2", "m1", 2.1, [("contact", 4, "p", "right"), ("contact", 8, "n", "left")]),
    ]
    assert pads(plan) == [("A1", 1, "np", "low"), ("A2", 3, "np", "mid"), ("A1", 5, "np", "low"),
                          ("A2", 7, "np", "mid")]
    assert plan.stubs == {"A1": 1.26, "A2": 1.68, "Y1": 2.52, "Y2": 2.94} and plan.doglegs() == 0
    assert hzinv_default["rounds"] == 1

    # A2's pad at position 3 between the runs of A1 and Y1
    pad, = drawn_spans(next(p for p in plan.pins if p.kind == "gate" and p.position == 3), ROWS)
    assert pad == (1.575, 1.785)
    assert metal1_gap(ROWS.band_metal("run", 1.26), pad) == metal1_gap(pad, ROWS.band_metal("run", 2.1)) == 0.21


def test_the_wide_middle_pad_is_drawn_only_where_a_pad_grows_to_it(hzinv_default):
    from colser.layout.place import Builder

    def middle_pads(sequence, plan):
        gates = [f for f in Builder(sequence, plan, ROWS).features() if f.kind == "gate"]
        return [[(round(r.x1 - r.x0, 3), r.y0, r.y1) for r in f.rects if r.layer == "m1"] for f in gates
                if f.position in (3, 5)]

    # A2's middle pads meet its run and are drawn at strap width
    sequence = hzinv_default["sequence"]
    assert middle_pads(sequence, hzinv_default["plan"])[0] == [(strap_width(), 1.575, 1.785)]

    # With A1 on the middle trunk its pads take only a via and grow to the wide pad
    plan = Router(sequence, ROWS, hzinv_default["ports"], {"A1": 1.68, "A2": 1.26}).route()
    assert middle_pads(sequence, plan)[1] == [(ROWS.mid_pad_width,) + ROWS.band_metal("mid_pad")]


@pytest.fixture(scope="module")
def buf4_default():
    return case("buf4_case")


def test_buf4_needs_more_than_one_round(buf4_default):
    # A via grows A's pad at position 3 to the low pad, which crowds the pad of n1 two gates on, and a
    # pad that meets a run does not grow. The first rounds therefore run A on Metal1 through n1's
    # crossing strap at position 2, and the rising price of that clash moves A to Metal2 in the third.
    plan = buf4_default["plan"]
    print(plan.routes(), buf4_default["rounds"])
    assert segments(plan) == [
        ("A", "m2", 1.26, [("gate", 1, "np", "mid"), ("gate", 3, "np", "mid")]),
        ("X", "m1", 1.26, [("cross", 6, "np", "mid"), ("cross", 10, "np", "mid")]),
        ("n1", "m2", 1.68, [("cross", 2, "np", "mid"), ("gate", 5, "np", "mid"), ("gate", 7, "np", "mid"),
                            ("gate", 9, "np", "mid"), ("gate", 11, "np", "mid")]),
    ]
    assert pads(plan) == [("A", 1, "np", "low"), ("A", 3, "np", "low")] + [("n1", position, "np", "mid")
                                                                          for position in (5, 7, 9, 11)]
    assert plan.stubs == {"X": 0.84} and plan.doglegs() == 0
    assert buf4_default["rounds"] == 3


def test_hzinv_with_its_pins_routes_in_one_round(hzinv_default):
    router = Router(hzinv_default["sequence"], ROWS, hzinv_default["ports"], {"A1": 1.68, "A2": 1.26})
    plan = router.route()
    print(plan.routes())
    assert router.rounds == 1
    assert segments(plan) == [
        ("A1", "m2", 1.68, [("gate", 1, "np", "mid"), ("gate", 5, "np", "mid")]),
        ("A2", "m2", 1.26, [("gate", 3, "np", "mid"), ("gate", 7, "np", "mid")]),
        ("Y1", "m1", 2.1, [("contact", 0, "n", "right"), ("contact", 4, "p", "left")]),
        ("Y2", "m1", 2.1, [("contact", 4, "p", "right"), ("contact", 8, "n", "left")]),
    ]
    assert plan.stubs == {"Y1": 2.52, "Y2": 2.94}


def test_cross_case_routes_its_inputs_on_the_gate_rows():
    plan = cross_case()["plan"]
    assert segments(plan) == [
        ("A1", "m2", 1.26, [("gate", 1, "np", "mid"), ("gate", 7, "np", "mid")]),
        ("A2", "m2", 2.1, [("gate", 3, "np", "mid"), ("gate", 5, "np", "mid")]),
    ]
    assert pads(plan) == [("A1", 1, "np", "low"), ("A2", 3, "np", "high"), ("A2", 5, "np", "high"),
                          ("A1", 7, "np", "low")]
    assert plan.stubs == {"Y1": 0.84, "Y2": 1.68}


def test_a_run_on_a_gate_row_wins_at_equal_cost():
    routed = nand_case()
    plan = routed["plan"]
    assert segments(plan) == [("Y", "m1", 1.26, [("contact", 2, "p", "mid"), ("contact", 4, "n", "left")])]
    # The run holds the low row at B's column, so B's pad moves to the high row
    assert pads(plan) == [("A", 1, "np", "mid"), ("B", 3, "np", "high")]
    # A port without Metal2 of its own takes a stub
    assert plan.stubs == {"A": 1.68, "B": 2.1, "Y": 1.26}
    assert routed["rounds"] == 1


# Bounds and refusals

def test_negotiation_stops_at_its_round_count(buf4_default, monkeypatch):
    import colser.layout.route

    monkeypatch.setattr(colser.layout.route, "ROUNDS", 1)
    with pytest.raises(RouteError, match=r"no route after 1 rounds: nets still meet at 1 places, the first "
                                         r"Metal1 at position 2 mid \(A, n1\)"):
        Router(buf4_default["sequence"], ROWS, buf4_default["ports"]).route()


def test_negotiation_stops_when_it_stalls(buf4_default, monkeypatch):
    import colser.layout.route

    # The second round meets as often as the first
    monkeypatch.setattr(colser.layout.route, "STALLED", 1)
    with pytest.raises(RouteError, match="no route after 2 rounds"):
        Router(buf4_default["sequence"], ROWS, buf4_default["ports"]).route()


def test_a_pin_fixed_off_the_grid_is_refused(hzinv_default):
    with pytest.raises(RouteError, match="pin A1 asks for track 1.0 um, which is not a trunk track"):
        Router(hzinv_default["sequence"], ROWS, hzinv_default["ports"], {"A1": 1.0}).route()
    # 5 nm off a trunk is off the grid too
    with pytest.raises(RouteError, match="not a trunk track"):
        Router(hzinv_default["sequence"], ROWS, hzinv_default["ports"], {"A1": 1.685}).route()


def test_a_pin_fixed_where_a_pin_cannot_reach_is_refused(hzinv_default):
    # Y1 joins an N drain to a P drain, and 0.84 um lies over the N row only
    with pytest.raises(RouteError, match="net Y1 finds no track over positions 0 to 4"):
        Router(hzinv_default["sequence"], ROWS, hzinv_default["ports"], {"Y1": 0.84}).route()


def test_a_cell_with_every_trunk_taken_is_refused(hzinv_default):
    router = Router(hzinv_default["sequence"], ROWS, hzinv_default["ports"])
    for track in ROWS.trunks:
        router.busy[track].append((0, 100, "blocker"))
    with pytest.raises(RouteError, match=r"no route after \d+ rounds"):
        router.route()
    # The ports' stubs still meet the blocker
    assert any(place[0] == "m2" and "blocker" in router.clash_nets(place) for place in router.clash_places())


def test_crossing_straps_block_runs():
    router = Router(cross_case()["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    first, last = chain([p for p in router.pins if p.net == "A1"])
    # A run passes the straps of Y1 and Y2 at position 4 and meets both
    for y in ROWS.run_rows:
        cost, claims = router.wire_cost("A1", Track("m1", y), first, last)
        assert cost == 2 * router.price and claims
    assert router.wire_cost("A1", Track("m2", 1.26), first, last) == (1.0, [])
    _, wires, _ = router.options("A1", [first, last])
    assert [track.layer for track, _ in wires] == ["m2"]


def test_two_nets_never_share_a_band_place():
    router = Router(cross_case()["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    # The crossing strap of Y1 at position 4 spans the band
    assert not router.open("A1", [(4, "left", ROWS.band_metal("run", ROWS.gate_low), "run")])
    assert router.open("Y1", [(4, "left", ROWS.band_metal("run", ROWS.gate_low), "run")])


# Band positions in one column (failure class 5)

USES = [("n_via", y) for y in (1.26, 1.68, 2.10)] + [("p_via", y) for y in (1.26, 1.68, 2.10)] + \
       [("n_run", y) for y in (1.26, 2.10)] + [("p_run", y) for y in (1.26, 2.10)] + \
       [("low_pad", None), ("low_pad", 1.68), ("high_pad", None), ("high_pad", 1.68), ("run", 1.26), ("run", 2.10)]


def test_the_middle_via_and_the_high_run_are_refused():
    # The drain strap with a via at 1.68 um ends at 1.825 um; the run on the 2.10 um row starts at 1.995 um
    strap, run = ROWS.band_metal("n_via", 1.68), ROWS.band_metal("run", 2.10)
    assert strap[1] == 1.825 and run[0] == 1.995
    assert metal1_gap(strap, run) == 0.17 and not metal1_clear(strap, run)
    assert not metal1_clear(ROWS.band_metal("run", 1.26), ROWS.band_metal("p_via", 1.68))
    assert metal1_clear(ROWS.band_metal("low_pad"), ROWS.band_metal("high_pad"))


@pytest.mark.parametrize("first", USES, ids=lambda u: f"{u[0]}@{u[1]}")
def test_every_pair_of_band_positions_at_and_just_past_the_rule(first):
    for second in USES:
        a, b = ROWS.band_metal(*first), ROWS.band_metal(*second)
        gap = metal1_gap(a, b)
        assert metal1_clear(a, b) == (gap >= rule("M1.b") - 1e-9)
        # Moved to exactly M1.b apart it passes, and 5 nm closer it fails; a span inside another
        # cannot be moved apart along one direction and is left out of this part
        lower, upper = sorted((a, b))
        if upper[1] < lower[1]:
            continue
        shift = round(rule("M1.b") - metal1_gap(lower, upper), 4)
        moved = (upper[0] + shift, upper[1] + shift)
        assert metal1_clear(lower, moved)
        closer = (moved[0] - 0.005, moved[1] - 0.005)
        assert not metal1_clear(lower, closer)


def test_an_unknown_band_use_is_refused():
    with pytest.raises(ValueError, match="no band use"):
        ROWS.band_metal("middle")
    with pytest.raises(ValueError, match="needs a height"):
        ROWS.band_metal("run")


def test_a_run_is_refused_beside_a_strap_too_close_in_y():
    from colser.layout.route import RUN

    router = Router(cross_case()["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    router.band.clear()
    router.take("x", [(9, "left", ROWS.band_metal("n_via", 1.68), ("contact", 9, "n", "left"))])
    assert not router.open("y", [(9, "left", ROWS.band_metal("run", 2.10), RUN)])
    # A via at the low band track leaves the high row free
    router.band.clear()
    router.take("x", [(9, "left", ROWS.band_metal("n_via", 1.26), ("contact", 9, "n", "left"))])
    assert router.open("y", [(9, "left", ROWS.band_metal("run", 2.10), RUN)])


def test_straps_of_one_slot_side_keep_m1b_in_y():
    router = Router(cross_case()["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    router.band.clear()
    router.take("x", [(9, "left", ROWS.band_metal("n_via", 2.10), ("contact", 9, "n", "left"))])
    # A P strap to the low band track would cross the N strap to the high one
    assert not router.open("y", [(9, "left", ROWS.band_metal("p_via", 1.26), ("contact", 9, "p", "left"))])
    router.band.clear()
    router.take("x", [(9, "left", ROWS.band_metal("n_via", 1.26), ("contact", 9, "n", "left"))])
    assert router.open("y", [(9, "left", ROWS.band_metal("p_via", 2.10), ("contact", 9, "p", "left"))])
    # The pads of one gate column too
    router.take("x", [(11, "mid", ROWS.band_metal("low_pad", 1.68), ("gate", 11))])
    assert not router.open("y", [(11, "mid", ROWS.band_metal("high_pad"), ("gate", 11))])


def test_the_jog_keeps_gat_b_from_both_gate_pads():
    pad = rule("Cnt.a") / 2 + rule("Cnt.d")
    bottom, top = ROWS.jog_span()
    assert (bottom, top) == (1.59, 1.77)
    assert round(bottom - (ROWS.gate_low + pad), 4) == rule("Gat.b")
    assert round((ROWS.gate_high - pad) - top, 4) == rule("Gat.b")
    assert top - bottom >= rule("Gat.a")


def test_a_band_too_narrow_for_a_jog_is_refused():
    rows = Rows()
    # Gate rows 0.75 um apart leave 0.09 um between the two Gat.b spaces, under Gat.a
    rows.gate_high = rows.gate_low + 0.75
    with pytest.raises(ValueError, match="under Gat.a"):
        rows.jog_span()
    rows.gate_high = rows.gate_low + 0.79
    assert round(rows.jog_span()[1] - rows.jog_span()[0], 4) == 0.13


def test_the_middle_pad_leaves_m1b_to_runs_on_the_tracks_beside_it():
    pad = ROWS.band_metal("mid_pad")
    assert metal1_gap(pad, ROWS.band_metal("run", 1.26)) == rule("M1.b")
    assert metal1_gap(pad, ROWS.band_metal("run", 2.10)) == rule("M1.b")
    # Wide enough for the area rule, and one grid step a side narrower is not
    height = pad[1] - pad[0]
    assert ROWS.mid_pad_width * height >= rule("M1.d")
    assert (ROWS.mid_pad_width - 0.01) * height < rule("M1.d")


def test_pads_at_and_just_past_the_split_rows():
    from colser.layout.route import pad_rows

    assert pad_rows(Pin("a", "gate", 1, "np", column=full(0.56, 0.98)), ROWS) == ["mid", "low", "high"]
    assert pad_rows(Pin("a", "gate", 1, "np", column=full(0.565, 0.98)), ROWS) == ["mid", "high"]
    assert pad_rows(Pin("a", "gate", 1, "np", column=full(0.56, 0.985)), ROWS) == ["mid", "low"]
    # A lone N finger may take the high row at any width, and a split gate only its own row
    lone = Column(Placed(Finger("MN", 0, "n", "a", "x", "y", 0.9, 0.13), "x", "y"), None)
    assert pad_rows(Pin("a", "gate", 1, "n", column=lone), ROWS) == ["mid", "high"]
    assert pad_rows(Pin("a", "gate", 1, "n", column=column("a", "b")), ROWS) == ["low"]
    assert pad_rows(Pin("b", "gate", 1, "p", column=column("a", "b")), ROWS) == ["high"]


# Crowding and Metal2 ends

@pytest.fixture
def empty_router(hzinv_default):
    """A router of hzinv_1's default order with nothing claimed in the band."""
    router = Router(hzinv_default["sequence"], ROWS, hzinv_default["ports"])
    router.band.clear()
    router.standing.clear()
    return router


def test_a_pad_beside_another_net_pad_of_the_next_gate_is_crowded(empty_router):
    router = empty_router
    router.take("x", [(3, "mid", ROWS.band_metal("low_pad"), ("gate", 3))])
    # On the neighbouring gate column a middle pad comes within M1.b of it, a high pad does not
    assert router.crowded("y", [(5, "mid", ROWS.band_metal("mid_pad"), ("gate", 5))]) == 1
    assert router.crowded("y", [(5, "mid", ROWS.band_metal("high_pad"), ("gate", 5))]) == 0
    assert router.crowded("x", [(5, "mid", ROWS.band_metal("mid_pad"), ("gate", 5))]) == 0
    # Two gate columns away there is a contact between, which the pads do not crowd
    assert router.crowded("y", [(7, "mid", ROWS.band_metal("mid_pad"), ("gate", 7))]) == 0


def test_crowding_starts_just_inside_m1b(empty_router):
    router = empty_router
    low_top = ROWS.band_metal("low_pad")[1]
    router.take("x", [(3, "mid", ROWS.band_metal("low_pad"), ("gate", 3))])
    at = round(low_top + rule("M1.b"), 4)
    assert router.crowded("y", [(5, "mid", (at, 2.2), ("gate", 5))]) == 0
    assert router.crowded("y", [(5, "mid", (round(at - 0.005, 4), 2.2), ("gate", 5))]) == 1
    # A strap beside the pad counts the same way, and a run beside it never
    assert router.crowded("y", [(4, "left", (at, 2.2), ("contact", 4, "p", "left"))]) == 0
    assert router.crowded("y", [(4, "left", (round(at - 0.005, 4), 2.2), ("contact", 4, "p", "left"))]) == 1
    router.take("z", [(4, "right", (1.0, 2.3), "run")])
    assert router.crowded("y", [(5, "mid", (at, 2.2), ("gate", 5))]) == 0


def test_a_pad_stretched_out_of_the_band_is_crowded_by_the_straps_beside_it(empty_router):
    router = empty_router
    bottom = ROWS.low_pad[0]
    # Gate 5 has N straps at position 4 and none at 6, where the stack node has no contact
    assert router.crowded("y", [(5, "mid", (bottom, 1.47), ("gate", 5))]) == 0
    assert router.crowded("y", [(5, "mid", (round(bottom - 0.005, 4), 1.47), ("gate", 5))]) == 1
    top = ROWS.high_pad[1]
    assert router.crowded("y", [(5, "mid", (1.89, top), ("gate", 5))]) == 0
    assert router.crowded("y", [(5, "mid", (1.89, round(top + 0.005, 4)), ("gate", 5))]) == 1


def test_metal2_ends_near_a_wire_are_counted_within_reach(empty_router):
    router = empty_router
    router.hold("x", 1.26, 0, 3)
    router.hold("z", 1.26, 11, 14)
    # A wire from 5 to 9: x ends two positions before it and z starts two after
    assert router.ends_near("y", 1.26, 5, 9) == 2
    assert router.ends_near("y", 1.26, 6, 8) == 0
    assert router.ends_near("y", 1.26, 6, 8, reach=3) == 2
    assert router.ends_near("x", 1.26, 5, 9) == 1
    assert router.ends_near("y", 1.68, 5, 9) == 0
    # A wire over another's end meets it, which is a clash and not a near end
    assert router.ends_near("y", 1.26, 3, 9) == 1


# Doglegs

class Laid(Router):
    """A router held to given tracks: each net takes its wires on them, left to right."""

    def __init__(self, sequence, rows, ports, tracks):
        super().__init__(sequence, rows, ports)
        self.given = {net: [Track(*track) for track in chosen] for net, chosen in tracks.items()}

    def options(self, net, ordered):
        chosen = self.given[net]
        wires = [(track, self.wire_cost(net, track, first, last)[1])
                 for track, first, last in zip(chosen, ordered, ordered[1:])]
        ways = []
        for index, pin in enumerate(ordered):
            beside = {chosen[i] for i in (index - 1, index) if 0 <= i < len(chosen)}
            way = self.pin_way(net, pin, tuple(sorted(beside, key=lambda t: (t.layer, t.y))))
            if way is None:
                raise RouteError(f"the {pin.kind} of {net} at position {pin.position} cannot reach {sorted(beside)}")
            ways.append(way)
        return 0, wires, ways


def search_order(cell, chosen):
    from colser.layout.cellinput import read_input
    from colser.netlist import read_cdl
    from colser.layout.order import OrderSearch
    from colser.layout.place import Apart
    from conftest import CASES as FOLDER

    circuit = read_cdl(FOLDER / "cells" / f"{cell}.cdl", cell)
    options = read_input(FOLDER / "cells" / f"{cell}.toml", cell, circuit)
    sequence = OrderSearch(circuit, options["pairs"], ROWS, Apart()).build(chosen)
    return sequence, [port for port in circuit.ports if port not in ("VDD", "VSS")]


# An order of tglatch_case whose net x changes track at a P strap, and two orders of xortg_case with
# clean routes on given tracks: A changes track at an N strap in one and comes back to its own trunk
# after a Metal1 run in the other
LATCH_DOGLEG = ((0, 1, 2), (False, False, True), ("gate", "gate", "apart"))
XOR_DOGLEG = ((0, 1), (False, True), ("gate", "gate"))
XOR_DOGLEG_TRACKS = {"A": [("m2", 2.1), ("m2", 1.68)], "B": [("m2", 1.68)], "ab": [("m2", 1.26), ("m1", 1.26)],
                     "bb": [("m2", 2.52)]}
XOR_BACK = ((1, 0), (True, True), ("gate", "apart"))
XOR_BACK_TRACKS = {"A": [("m2", 2.1), ("m1", 2.1), ("m2", 2.1)], "B": [("m2", 2.94), ("m2", 1.68)],
                   "Y": [("m2", 1.68)], "ab": [("m2", 1.26)], "bb": [("m2", 0.84), ("m2", 0.84)]}


@pytest.fixture(scope="module")
def latch_dogleg():
    sequence, ports = search_order("tglatch_case", LATCH_DOGLEG)
    router = Router(sequence, ROWS, ports)
    return {"sequence": sequence, "plan": router.route(), "ports": ports, "rounds": router.rounds}


def test_a_net_changes_track_at_a_pin_that_reaches_both(latch_dogleg):
    plan = latch_dogleg["plan"]
    print(plan.routes())
    assert segments(plan) == [
        ("CLK", "m2", 2.52, [("gate", 1, "np", "mid"), ("gate", 7, "p", "mid"), ("gate", 15, "n", "mid")]),
        ("D", "m2", 1.68, [("contact", 10, "p", "left"), ("contact", 16, "n", "left")]),
        ("Q", "m2", 0.84, [("cross", 4, "np", "left"), ("gate", 5, "p", "mid"), ("gate", 11, "n", "mid")]),
        ("cb", "m2", 2.94, [("cross", 2, "np", "left"), ("gate", 9, "p", "mid"), ("gate", 13, "n", "mid")]),
        ("fb", "m2", 2.1, [("contact", 6, "p", "mid"), ("contact", 12, "n", "mid")]),
        ("x", "m2", 1.68, [("gate", 3, "np", "mid"), ("contact", 8, "p", "mid")]),
        ("x", "m2", 1.26, [("contact", 8, "p", "mid"), ("contact", 14, "n", "mid")]),
    ]
    dogleg = plan.segments[5].pins[1]
    assert dogleg is plan.segments[6].pins[0]
    assert dogleg.heights == ((1.26, True), (1.68, True)) and dogleg.vias == [1.26, 1.68]
    assert plan.doglegs() == 1 and plan.stubs == {}


def test_a_net_leaves_metal2_for_a_run_at_the_strap_that_takes_its_via():
    plan = case("xortg_case")["plan"]
    assert [item for item in segments(plan) if item[0] == "ab"] == [
        ("ab", "m1", 1.26, [("contact", 4, "n", "left"), ("contact", 4, "p", "mid")]),
        ("ab", "m2", 1.26, [("contact", 4, "p", "mid"), ("contact", 8, "n", "left")]),
    ]
    run, trunk = [segment for segment in plan.segments if segment.net == "ab"]
    change = trunk.pins[0]
    assert change is run.pins[1]
    assert change.heights == ((1.26, False), (1.26, True)) and change.vias == [1.26]
    assert plan.doglegs() == 1


def test_the_vias_of_a_dogleg_keep_v1b_on_one_strap(latch_dogleg):
    from colser.layout.draw import assemble
    from colser.layout.place import Builder, Spacing, centre, compact, outline_width

    sequence, plan = latch_dogleg["sequence"], latch_dogleg["plan"]
    features = Builder(sequence, plan, ROWS).features()
    right = compact(features, Spacing())
    width = outline_width(right)
    centre(features, right, width)
    drawing = assemble("tglatch_case", features, plan, ROWS, width, latch_dogleg["ports"], sequence)
    strap = next(f for f in features if f.name == "x@8pmid")
    vias = sorted((r.y0, r.y1) for r in strap.rects if r.layer == "v1")
    print(f"dogleg vias {vias} in a {drawing.width} um cell")
    assert len(vias) == 2
    assert round(vias[1][0] - vias[0][1], 4) == 0.23 >= rule("V1.b")
    # The band strap comes down from the P row and encloses both, the lower one with an endcap
    band = [r for r in strap.rects if r.layer == "m1" and r.x1 - r.x0 < 0.22]
    assert [r.y0 for r in band] == [round(vias[0][0] - rule("V1.c1"), 4)]


@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="listed miss: the negotiation stalls on these xortg_case orders after 17 and 16 rounds, "
                          "although the routes on the given tracks hold no clash")
@pytest.mark.parametrize("chosen, tracks", [(XOR_DOGLEG, XOR_DOGLEG_TRACKS), (XOR_BACK, XOR_BACK_TRACKS)],
                         ids=["dogleg", "back_on_its_trunk"])
def test_the_negotiation_finds_a_clean_route_where_one_exists(chosen, tracks):
    sequence, ports = search_order("xortg_case", chosen)
    laid = Laid(sequence, ROWS, ports, tracks)
    expected = laid.route().routes()
    assert laid.rounds == 1 and not laid.clash_places()
    print(f"clean route {expected}")
    assert Router(sequence, ROWS, ports).route().routes() == expected


def dogleg_plan():
    """Net a changes from 2.10 um to 1.68 um at its pin at position 2; net b starts on 2.10 um beside it."""
    a_start = Pin("a", "contact", 0, "p", "right", heights=((2.1, True),))
    a_dogleg = Pin("a", "contact", 2, "n", "left", heights=((1.68, True), (2.1, True)))
    a_end = Pin("a", "contact", 4, "n", "left", heights=((1.68, True),))
    b_start = Pin("b", "contact", 2, "p", "right", heights=((2.1, True),))
    b_end = Pin("b", "contact", 6, "p", "left", heights=((2.1, True),))
    pins = [a_start, a_dogleg, a_end, b_start, b_end]
    return Plan(pins, [Segment("a", Track("m2", 2.1), [a_start, a_dogleg]),
                       Segment("a", Track("m2", 1.68), [a_dogleg, a_end]),
                       Segment("b", Track("m2", 2.1), [b_start, b_end])])


def via_features(plan):
    from colser.layout.place import Builder, Feature

    builder = Builder(Sequence([], [Slot()]), plan, ROWS)
    found = []
    for pin in plan.pins:
        rects = [rect for y in pin.vias for rect in builder.via_rects(pin, y)]
        found.append(Feature(f"{pin.net}@{pin.position}{pin.side}", pin.position, "contact", rects, net=pin.net))
    return found


def test_a_dogleg_end_is_compacted_to_m2b_from_the_next_wire():
    from colser.layout.draw import Drawing, trunks
    from colser.layout.place import PlaceError, Spacing, compact

    plan = dogleg_plan()
    a_start, a_dogleg, a_end, b_start, b_end = via_features(plan)
    compact([a_dogleg, b_start], Spacing())
    # Each end takes an endcap of V1.a / 2 + M2.c1 beyond its via
    end = rule("V1.a") / 2 + rule("M2.c1")
    assert round(b_start.x - a_dogleg.x, 4) == round(2 * end + rule("M2.b"), 4)

    # The other ends stand well away, so that only the ends at position 2 meet
    shift = 2.0 - a_dogleg.x
    a_dogleg.x, b_start.x = a_dogleg.x + shift, b_start.x + shift
    a_start.x, a_end.x, b_end.x = a_dogleg.x - 1.0, a_dogleg.x + 1.0, b_start.x + 1.0
    features = [a_start, a_dogleg, b_start, a_end, b_end]
    wires = trunks(Drawing("dogleg", 6.0, ROWS.height), features, plan)
    ends = {(net, y): (left, right) for net, y, left, right in wires}
    print(f"Metal2 on 2.10 um: {ends[('a', 2.1)]} and {ends[('b', 2.1)]}")
    assert round(ends[("b", 2.1)][0] - ends[("a", 2.1)][1], 4) == rule("M2.b")

    # One grid step closer is refused
    b_start.x, b_end.x = round(b_start.x - 0.005, 4), round(b_end.x - 0.005, 4)
    with pytest.raises(PlaceError, match="Metal2 of a and b come closer than M2.b on track 2.1"):
        trunks(Drawing("dogleg", 6.0, ROWS.height), features, plan)


def test_vias_beside_a_dogleg_are_compacted_to_v1b():
    from colser.layout.place import Feature, Rect, Spacing, compact

    plan = dogleg_plan()
    _, a_dogleg, _, _, _ = via_features(plan)
    upper = max(r.y1 for r in a_dogleg.rects if r.layer == "v1")
    half, width = rule("V1.a") / 2, rule("M2.a") / 2

    def beside(net, gap):
        # A via gap above the dogleg's upper via, on Metal2 as long as the via
        bottom = round(upper + gap, 4)
        middle = bottom + half
        return Feature(net, 3, "contact", [Rect("v1", -half, half, bottom, round(bottom + rule("V1.a"), 4), net),
                                           Rect("m2", -half, half, round(middle - width, 4),
                                                round(middle + width, 4), net)])

    def placed(net, gap):
        alone = beside(net, gap)
        compact([alone], Spacing())
        first, second = copy.deepcopy(a_dogleg), beside(net, gap)
        compact([first, second], Spacing())
        return second.x - alone.x, round(second.x - first.x, 4)

    # At V1.b in y a via of the same net stays where it would stand alone, and 5 nm closer it keeps
    # V1.b in x
    assert placed("a", rule("V1.b"))[0] == 0
    pushed, apart = placed("a", round(rule("V1.b") - 0.005, 4))
    assert pushed > 0 and apart == round(rule("V1.a") + rule("V1.b"), 4)

    # Another net's Metal2 is then exactly M2.b away too, and 5 nm closer its endcap sets the distance
    assert placed("b", rule("V1.b"))[0] == 0
    end = half + rule("M2.c1")
    pushed, apart = placed("b", round(rule("V1.b") - 0.005, 4))
    assert pushed > 0 and apart == round(end + rule("M2.b") + half, 4)


def metal2_gaps(wires):
    """Gaps between neighbouring Metal2 wires on each track, of any net, that neither touch nor overlap."""
    found = []
    for y in sorted({wire[1] for wire in wires}):
        pieces = sorted((left, right) for net, track, left, right in wires if track == y)
        reach = pieces[0][1]
        for left, right in pieces[1:]:
            if left > reach + 1e-9:
                found.append((y, round(left - reach, 4)))
            reach = max(reach, right)
    return found


def draw_order(cell, chosen, tracks=None):
    """An order drawn as the router routes it, or on the given tracks."""
    from colser.layout.draw import assemble, trunks
    from colser.layout.place import Builder, Spacing, centre, compact, outline_width

    sequence, ports = search_order(cell, chosen)
    router = Router(sequence, ROWS, ports) if tracks is None else Laid(sequence, ROWS, ports, tracks)
    plan = router.route()
    features = Builder(sequence, plan, ROWS).features()
    right = compact(features, Spacing())
    width = outline_width(right)
    centre(features, right, width)
    drawing = assemble(cell, features, plan, ROWS, width, ports, sequence)
    return plan, drawing, trunks(drawing, features, plan)


@pytest.mark.parametrize("cell, chosen, tracks", [("tglatch_case", LATCH_DOGLEG, None),
                                                   ("xortg_case", XOR_DOGLEG, XOR_DOGLEG_TRACKS)],
                         ids=["routed", "given"])
def test_the_dogleg_cell_keeps_m2b_on_every_track(cell, chosen, tracks):
    _, _, wires = draw_order(cell, chosen, tracks)
    gaps = metal2_gaps(wires)
    print(f"Metal2 gaps {gaps}")
    assert gaps and min(gap for _, gap in gaps) >= rule("M2.b")


def test_a_net_back_on_its_own_trunk_keeps_m2b():
    plan, _, wires = draw_order("xortg_case", XOR_BACK, XOR_BACK_TRACKS)
    print(plan.routes())
    assert plan.routes()["A"] == ["Metal2 2.10 from 0 to 5", "Metal1 2.10 from 5 to 6", "Metal2 2.10 from 6 to 11"]
    # The two Metal2 wires of A end closer than M2.b and are drawn as one
    assert len([wire for wire in wires if wire[:2] == ("A", 2.1)]) == 1
    gaps = metal2_gaps(wires)
    print(f"Metal2 gaps {gaps}")
    assert min(gap for _, gap in gaps) >= rule("M2.b")


def two_wires_of_one_net(places):
    """Metal2 of net a on 2.10 um from pin 0 to pin 1 and from pin 2 to pin 3, with the vias at places."""
    from colser.layout.draw import Drawing, trunks

    first = [Pin("a", "contact", 0, "p", "right", heights=((2.1, True),)),
             Pin("a", "gate", 1, "np", heights=((2.1, True),))]
    second = [Pin("a", "contact", 2, "n", "right", heights=((2.1, True),)),
              Pin("a", "gate", 3, "np", heights=((2.1, True),))]
    plan = Plan(first + second, [Segment("a", Track("m2", 2.1), first), Segment("a", Track("m2", 2.1), second)])
    features = via_features(plan)
    for feature, x in zip(features, places):
        feature.x = x
    return trunks(Drawing("join", 6.0, ROWS.height), features, plan)


def test_two_wires_of_one_net_on_one_track_join_or_keep_m2b():
    from colser.layout.place import PlaceError, Spacing, compact

    # The first wire ends on a gate pad and the second starts on the strap beside it, as a Metal1 run
    # between the two would join them
    first = [Pin("a", "contact", 0, "p", "right", heights=((2.1, True),)),
             Pin("a", "gate", 1, "np", heights=((2.1, True),))]
    second = [Pin("a", "contact", 2, "n", "right", heights=((2.1, True),)),
              Pin("a", "gate", 3, "np", heights=((2.1, True),))]
    plan = Plan(first + second, [Segment("a", Track("m2", 2.1), first), Segment("a", Track("m2", 2.1), second)])
    features = via_features(plan)
    compact(features[1:3], Spacing())
    shift = 2.0 - features[1].x
    places = [features[1].x + shift - 1.0, features[1].x + shift, features[2].x + shift, features[2].x + shift + 1.0]
    try:
        wires = two_wires_of_one_net(places)
    except PlaceError:
        return
    print(f"Metal2 gaps {metal2_gaps(wires)}")
    assert all(gap >= rule("M2.b") for _, gap in metal2_gaps(wires))


def test_wires_of_one_net_join_just_under_m2b():
    end = rule("V1.a") / 2 + rule("M2.c1")
    for gap, expected in ((rule("M2.b"), [(0.855, 2.145), (2.355, 3.645)]), (rule("M2.b") - 0.005, [(0.855, 3.64)])):
        second = round(2.0 + 2 * end + gap, 4)
        wires = two_wires_of_one_net([1.0, 2.0, second, second + 1.0])
        print(f"{gap:.3f} um apart: {wires}")
        assert [(left, right) for net, track, left, right in wires] == expected
        assert all(found >= rule("M2.b") for _, found in metal2_gaps(wires))


def test_a_short_wire_grows_no_closer_than_m2b_to_its_own_net():
    end = rule("V1.a") / 2 + rule("M2.c1")
    # The first wire is 0.49 um long and needs 0.23 um more for the area rule
    second = round(2.2 + 2 * end + 0.25, 4)
    wires = two_wires_of_one_net([2.0, 2.2, second, second + 1.0])
    print(f"Metal2 {wires}")
    assert all(right - left >= 0.72 for net, track, left, right in wires)
    assert all(gap >= rule("M2.b") for _, gap in metal2_gaps(wires))


def test_a_via_that_belongs_to_no_wire_is_refused():
    from colser.layout.place import Builder, PlaceError

    plan = dogleg_plan()
    stray = Pin("c", "contact", 8, "n", "left", heights=((0.84, True),))
    plan.pins.append(stray)
    with pytest.raises(PlaceError, match="the via of c at position 8 on 0.84 um belongs to no wire"):
        Builder(Sequence([], [Slot()]), plan, ROWS).via_rects(stray, 0.84)


# Plan summaries

def test_plan_routes_and_doglegs():
    plan = dogleg_plan()
    plan.stubs = {"c": 0.84}
    expected = {"a": ["Metal2 2.10 from 0 to 2", "Metal2 1.68 from 2 to 4"], "b": ["Metal2 2.10 from 2 to 6"],
                "c": ["Metal2 0.84 stub"]}
    assert plan.routes() == expected and plan.doglegs() == 1
    # The same segments in the other order
    plan.segments.reverse()
    assert plan.routes() == expected and plan.doglegs() == 1


def test_a_change_of_layer_on_one_height_is_a_dogleg():
    first = Pin("a", "contact", 0, "p", "right", heights=((1.26, True),))
    middle = Pin("a", "contact", 2, "p", "mid", heights=((1.26, False), (1.26, True)))
    last = Pin("a", "contact", 2, "n", "right", heights=((1.26, False),))
    plan = Plan([first, middle, last], [Segment("a", Track("m2", 1.26), [first, middle]),
                                        Segment("a", Track("m1", 1.26), [middle, last])])
    assert plan.routes() == {"a": ["Metal2 1.26 from 0 to 2", "Metal1 1.26 from 2 to 2"]}
    assert plan.doglegs() == 1
    # One track throughout is none
    plan.segments[1].track = Track("m2", 1.26)
    assert plan.doglegs() == 0


def test_an_empty_plan_has_no_routes():
    assert Plan([]).routes() == {} and Plan([]).doglegs() == 0


def test_the_router_joins_wires_on_one_track_into_one_segment():
    # Three pins of xortg_case's default order on one trunk
    from colser.layout.cellinput import read_input
    from colser.layout.fold import fold
    from colser.netlist import read_cdl
    from colser.layout.order import order
    from conftest import CASES as FOLDER

    circuit = read_cdl(FOLDER / "cells" / "xortg_case.cdl", "xortg_case")
    options = read_input(FOLDER / "cells" / "xortg_case.toml", "xortg_case", circuit)
    sequence = order(fold(circuit.devices, ROWS), circuit, options["pairs"])
    plan = Router(sequence, ROWS, ["Y", "A", "B"]).route()
    print(plan.routes())
    assert ("A", "m2", 2.1, [("gate", 3, "np", "mid"), ("contact", 4, "n", "right"),
                             ("contact", 8, "p", "left")]) in segments(plan)
    assert plan.routes()["A"] == ["Metal2 2.10 from 3 to 8"]
