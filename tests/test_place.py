"""Compaction and drawing."""

from pathlib import Path

import pytest

from colser.draw import fill_strips, Drawing
from colser.place import Feature, PlaceError, Rect, Spacing, compact, outline_width
from colser.rules import rule, snap


def feature(name, *rects, kind="gate"):
    return Feature(name, 0, kind, list(rects))


def test_metal1_spacing_sets_the_pitch():
    a = feature("a", Rect("m1", -0.1, 0.1, 0.5, 1.0))
    b = feature("b", Rect("m1", -0.1, 0.1, 0.5, 1.0))
    compact([a, b], Spacing(2.0, set()))
    assert round(b.x - a.x, 4) == round(0.2 + rule("M1.b"), 4)


def test_shapes_apart_by_the_spacing_in_y_do_not_interact():
    a = feature("a", Rect("m1", -0.1, 0.1, 0.0, 1.0))
    at_limit = feature("b", Rect("m1", -0.1, 0.1, 1.0 + rule("M1.b"), 2.0))
    compact([a, at_limit], Spacing(2.0, set()))
    assert at_limit.x == a.x
    a = feature("a", Rect("m1", -0.1, 0.1, 0.0, 1.0))
    just_under = feature("b", Rect("m1", -0.1, 0.1, 1.0 + rule("M1.b") - 0.005, 2.0))
    compact([a, just_under], Spacing(2.0, set()))
    assert just_under.x > a.x


def test_pair_gap_applies_only_between_paired_strips():
    spacing = Spacing(2.0, {frozenset((("n", 1), ("n", 2)))})
    first = Rect("activ", 0, 1, 0, 1, strip=("n", 1))
    assert spacing.between(first, Rect("activ", 0, 1, 0, 1, strip=("n", 2))) == 2.0
    assert spacing.between(first, Rect("activ", 0, 1, 0, 1, strip=("n", 3))) == rule("Act.b")
    assert spacing.between(first, Rect("activ", 0, 1, 0, 1, strip=("n", 1))) is None


def test_own_gate_poly_may_touch_its_diffusion():
    spacing = Spacing(2.0, set())
    poly = Rect("poly", 0, 1, 0, 1, owner=frozenset({("n", 1)}), channels=((0.0, 1.0),))
    assert spacing.between(poly, Rect("activ", 0, 1, 0, 1, strip=("n", 1))) is None
    assert spacing.between(poly, Rect("activ", 0, 1, 0, 1, strip=("n", 2))) == rule("Gat.d")


def test_own_diffusion_taller_than_the_channel_keeps_gat_d():
    # A contact beside a narrower finger of its own strip: its diffusion above the channel is
    # diffusion beside the poly, not channel
    spacing = Spacing(2.0, set())
    poly = Rect("poly", 0, 0.13, 0.3, 1.2, owner=frozenset({("n", 1)}), channels=((0.48, 0.97),))
    assert spacing.between(poly, Rect("activ", 0, 0.3, 0.48, 0.97, strip=("n", 1))) is None
    assert spacing.between(poly, Rect("activ", 0, 0.3, 0.48, 0.975, strip=("n", 1))) == rule("Gat.d")


def test_fill_beside_a_narrower_gate_steps_gat_d_from_its_poly():
    from colser.template import Rows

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
    from colser.generate import layout

    drawing = layout("hzinv_cross_case", Path(__file__).resolve().parent / "cases" / "cells")["drawing"]
    # The A1 pad (0.30 um poly) beside the A2 line (0.13 um) needs 0.15 + Gat.b + 0.065 = 0.395 um
    gates = sorted({round((s[1] + s[3]) / 2, 3) for s in drawing.shapes
                    if s[0] == "GatPoly" and round(s[3] - s[1], 3) == 0.13})
    assert len(gates) == 4
    assert round(gates[1] - gates[0], 3) == 0.395
    assert round(gates[3] - gates[2], 3) == 0.395


def test_a_narrow_gate_between_wide_diffusion_is_refused():
    from colser.template import Rows

    wide = feature("c1", Rect("activ", -0.15, 0.15, 0.48, 1.0, strip=("n", 1)), kind="contact")
    narrow = feature("g", Rect("activ", -0.065, 0.065, 0.48, 0.8, strip=("n", 1)))
    other = feature("c2", Rect("activ", -0.15, 0.15, 0.48, 1.0, strip=("n", 1)), kind="contact")
    for index, item in enumerate((wide, narrow, other)):
        item.x = 0.5 + 0.4 * index
    with pytest.raises(PlaceError, match="notch"):
        fill_strips(Drawing("t", 2.0, 3.78), [wide, narrow, other], Rows())


def test_diffusion_keeps_psd_c_at_the_cell_edge():
    from colser.place import half_space
    from colser.template import PSD_BESIDE

    # Half of Act.b (0.105 um) would leave 0.175 um of pSD beyond the diffusion, under pSD.c
    assert half_space("activ") == round(rule("pSD.c") - PSD_BESIDE, 4) == 0.11
    assert half_space("activ") > rule("Act.b") / 2
    assert half_space("m1") == rule("M1.b") / 2
