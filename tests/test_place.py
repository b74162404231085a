"""Compaction and drawing."""

from pathlib import Path

import pytest

from colser.layout.draw import fill_strips, Drawing
from colser.layout.place import Apart, Feature, Mark, PlaceError, Rect, Spacing, compact, outline_width
from colser.spec import SpacedRow
from colser.layout import rules
from colser.layout.rules import rule, snap


def feature(name, *rects, kind="gate"):
    return Feature(name, 0, kind, list(rects))


def test_metal1_spacing_sets_the_pitch():
    a = feature("a", Rect("m1", -0.1, 0.1, 0.5, 1.0))
    b = feature("b", Rect("m1", -0.1, 0.1, 0.5, 1.0))
    compact([a, b], Spacing())
    assert round(b.x - a.x, 4) == round(0.2 + rule("M1.b"), 4)


def test_shapes_apart_by_the_spacing_in_y_do_not_interact():
    a = feature("a", Rect("m1", -0.1, 0.1, 0.0, 1.0))
    at_limit = feature("b", Rect("m1", -0.1, 0.1, 1.0 + rule("M1.b"), 2.0))
    compact([a, at_limit], Spacing())
    assert at_limit.x == a.x
    a = feature("a", Rect("m1", -0.1, 0.1, 0.0, 1.0))
    just_under = feature("b", Rect("m1", -0.1, 0.1, 1.0 + rule("M1.b") - 0.005, 2.0))
    compact([a, just_under], Spacing())
    assert just_under.x > a.x


def spaced(first, first_kinds, second, second_kinds):
    return SpacedRow("case", first, frozenset(first_kinds), second, frozenset(second_kinds), "any")


def test_apart_names_exactly_the_diffusions_of_its_rows():
    apart = Apart([spaced("a", "n", "b", "p"), spaced("c", "np", "d", "n")], 2.0)
    assert apart.between("a", "n", "b", "p") == apart.between("b", "p", "a", "n") == 2.0
    assert apart.between("a", "p", "b", "p") is None
    assert apart.between("a", "n", "b", "n") is None
    assert apart.between("c", "p", "d", "n") == apart.between("c", "n", "d", "n") == 2.0
    assert apart.between("c", "n", "d", "p") is None
    assert apart.between("a", "n", "a", "n") is None
    assert apart.nets == {"a", "b", "c", "d"}
    assert not Apart()


def test_apart_across_rows_takes_the_diagonal():
    apart = Apart([spaced("a", "n", "b", "p")], 2.0)
    assert apart.across("a", "n", "b", "p", 0.0) == 2.0
    assert apart.across("a", "n", "b", "p", 1.2) == 1.6
    assert apart.across("a", "n", "b", "p", 2.0) is None
    assert apart.across("a", "n", "b", "p", 1.995) == 0.145
    assert apart.across("a", "n", "c", "p", 0.0) is None


def marked(name, net, row, y0=0.0, y1=0.5):
    return Feature(name, 0, "contact", [Rect("activ", -0.15, 0.15, y0, y1, net, (row, name))],
                   marks=[Mark(net, row, -0.15, 0.15, y0, y1)])


def test_spaced_diffusions_are_compacted_to_the_distance():
    apart = Apart([spaced("a", "n", "b", "n")], 2.0)
    first, second = marked("one", "a", "n"), marked("two", "b", "n")
    compact([first, second], Spacing(apart))
    assert round(second.x - first.x - 0.3, 4) == 2.0

    # Another net keeps only Act.b
    first, third = marked("one", "a", "n"), marked("three", "c", "n")
    compact([first, third], Spacing(apart))
    assert round(third.x - first.x - 0.3, 4) == rule("Act.b")


def test_spaced_diffusions_in_two_rows_keep_the_diagonal():
    apart = Apart([spaced("a", "n", "b", "p")], 2.0)
    first, second = marked("one", "a", "n", 0.0, 0.5), marked("two", "b", "p", 1.7, 2.2)
    compact([first, second], Spacing(apart))
    assert round(second.x - first.x - 0.3, 4) == 1.6
    assert ((second.x - first.x - 0.3) ** 2 + 1.2 ** 2) ** 0.5 >= 2.0 - 1e-9


def test_own_gate_poly_may_touch_its_diffusion():
    spacing = Spacing()
    poly = Rect("poly", 0, 1, 0, 1, owner=frozenset({("n", 1)}), channels=((0.0, 1.0),))
    assert spacing.between(poly, Rect("activ", 0, 1, 0, 1, strip=("n", 1))) is None
    assert spacing.between(poly, Rect("activ", 0, 1, 0, 1, strip=("n", 2))) == rule("Gat.d")


def test_own_diffusion_taller_than_the_channel_keeps_gat_d():
    # A contact beside a narrower finger of its own strip: its diffusion above the channel is
    # diffusion beside the poly, not channel
    spacing = Spacing()
    poly = Rect("poly", 0, 0.13, 0.3, 1.2, owner=frozenset({("n", 1)}), channels=((0.48, 0.97),))
    assert spacing.between(poly, Rect("activ", 0, 0.3, 0.48, 0.97, strip=("n", 1))) is None
    assert spacing.between(poly, Rect("activ", 0, 0.3, 0.48, 0.975, strip=("n", 1))) == rule("Gat.d")


def test_fill_beside_a_narrower_gate_steps_gat_d_from_its_poly():
    from colser.layout.template import Rows

    rows = Rows()
    # Two gates across an uncontacted diffusion, the narrower one first and then second
    for first, second in ((0.49, 0.51), (0.51, 0.49)):
        left = feature("g1", Rect("activ", -0.065, 0.065, 0.48, snap(0.48 + first), strip=("n", 1)))
        right = feature("g2", Rect("activ", -0.065, 0.065, 0.48, snap(0.48 + second), strip=("n", 1)))
        left.x, right.x = 1.0, 1.31
        drawing = Drawing("t", 3.0, 3.78)
        fill_strips(drawing, [left, right], rows)
        fills = sorted((s[1], s[3], round(s[4] - s[2], 3)) for s in drawing.shapes if s[0] == "Activ")
        narrow_edge = 1.065 if first < second else 1.245
        step = snap(narrow_edge + rule("Gat.d")) if first < second else snap(narrow_edge - rule("Gat.d"))
        assert [f[2] for f in fills] == ([0.49, 0.51] if first < second else [0.51, 0.49])
        assert step in (fills[0][1], fills[1][0])


def test_outline_rounds_up_to_sites():
    assert outline_width(4.80) == 4.80
    assert outline_width(4.805) == 5.28
    assert outline_width(0.01) == 0.48


def test_series_gates_with_pads_in_both_rows():
    from colser.layout.generate import layout
    from colser.layout.place import Builder
    from colser.layout.route import Router

    made = layout("hzinv_cross_case", Path(__file__).resolve().parent / "cases" / "cells")
    drawing = made["drawing"]
    # The A2 pad on the low row and the A1 pad on the middle row (0.30 um poly each) come 0.12 um
    # apart in y, under Gat.b, so their gates stand 0.15 + Gat.b + 0.15 = 0.48 um apart
    gates = sorted({round((s[1] + s[3]) / 2, 3) for s in drawing.shapes
                    if s[0] == "GatPoly" and round(s[3] - s[1], 3) == 0.13})
    assert len(gates) == 4
    assert round(gates[1] - gates[0], 3) == 0.48

    # The second stack's gates may stand further apart, where Y2 keeps its distance from Y1
    assert round(gates[3] - gates[2], 3) >= 0.48

    # Held to the trunks on the gate rows, the pads take the low and the high row, and the A2 pad
    # beside the A1 line (0.13 um) needs 0.15 + Gat.b + 0.065 = 0.395 um, in either order of the rows
    for fixed in ({"A2": 1.26, "A1": 2.1}, {"A2": 2.1, "A1": 1.26}):
        plan = Router(made["sequence"], made["rows"], ["A1", "A2", "Y1", "Y2"], fixed).route()
        assert {p.pad for p in plan.pins if p.kind == "gate"} == {"low", "high"}
        features = Builder(made["sequence"], plan, made["rows"]).features()
        compact(features, Spacing(made["apart"]))
        first, second = sorted(f.x for f in features if f.kind == "gate")[:2]
        print(f"pins {fixed}: first gates {round(second - first, 3)} um apart")
        assert round(second - first, 3) == 0.395


def test_gate_contacts_and_their_metal_sit_on_the_row_of_their_pad():
    from colser.layout.generate import layout
    from colser.layout.route import contact_pad

    made = layout("hzinv_cross_case", Path(__file__).resolve().parent / "cases" / "cells")
    rows = made["rows"]
    gates = {f.position: f for f in made["features"] if f.kind == "gate"}
    used = set()
    for pin in made["plan"].pins:
        if pin.kind != "gate":
            continue
        y = rows.gate_row(pin.pad)
        cuts = [r for r in gates[pin.position].rects if r.layer == "cont_poly" and r.net == pin.net]
        low, high = contact_pad(pin.pad, rows)
        print(f"{pin.net} at {pin.position}: {pin.pad} pad, contact {[(c.y0, c.y1) for c in cuts]}, y {y}")
        assert len(cuts) == 1
        assert round((cuts[0].y0 + cuts[0].y1) / 2, 4) == y
        assert round((low + high) / 2, 4) == y
        used.add(pin.pad)
    assert used == {"low", "mid"}


def test_a_band_strap_overlaps_the_contact_strap_it_leaves():
    from colser.layout.generate import layout
    from colser.layout.template import STRAP_JOIN

    made = layout("hzinv_1")
    band = rules.band_strap_width()
    joins = 0
    for feature in made["features"]:
        if feature.kind != "contact":
            continue
        metal = [r for r in feature.rects if r.layer == "m1"]
        straps = [r for r in metal if round(r.x1 - r.x0, 4) == rules.strap_width()]
        for narrow in (r for r in metal if round(r.x1 - r.x0, 4) == band):
            for strap in straps:
                if strap.y0 < narrow.y0 < strap.y1:
                    assert round(strap.y1 - narrow.y0, 4) == STRAP_JOIN
                    joins += 1
                if strap.y0 < narrow.y1 < strap.y1:
                    assert round(narrow.y1 - strap.y0, 4) == STRAP_JOIN
                    joins += 1
    print(f"{joins} band strap joins of {STRAP_JOIN} um")
    assert joins > 0


def test_a_narrow_gate_between_wide_diffusion_is_refused():
    from colser.layout.template import Rows

    wide = feature("c1", Rect("activ", -0.15, 0.15, 0.48, 1.0, strip=("n", 1)), kind="contact")
    narrow = feature("g", Rect("activ", -0.065, 0.065, 0.48, 0.8, strip=("n", 1)))
    other = feature("c2", Rect("activ", -0.15, 0.15, 0.48, 1.0, strip=("n", 1)), kind="contact")
    for index, item in enumerate((wide, narrow, other)):
        item.x = 0.5 + 0.4 * index
    with pytest.raises(PlaceError, match="notch"):
        fill_strips(Drawing("t", 2.0, 3.78), [wide, narrow, other], Rows())


def test_diffusion_keeps_psd_c_at_the_cell_edge():
    from colser.layout.place import half_space
    from colser.layout.template import PSD_BESIDE

    # Half of Act.b (0.105 um) would leave 0.175 um of pSD beyond the diffusion, under pSD.c
    assert half_space("activ") == round(rule("pSD.c") - PSD_BESIDE, 4) == 0.11
    assert half_space("activ") > rule("Act.b") / 2
    assert half_space("m1") == rule("M1.b") / 2
