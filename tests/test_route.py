"""Track assignment."""

import pytest

from colser.order import Column, Placed
from colser.fold import Finger
from colser.route import Pin, RouteError, Router, landing
from colser.rules import metal1_clear, metal1_gap, rule
from colser.template import Rows

ROWS = Rows()


def column(n_gate=None, p_gate=None):
    n = Placed(Finger("MN", 0, "n", n_gate, "a", "b", 0.5, 0.13), "a", "b") if n_gate else None
    p = Placed(Finger("MP", 0, "p", p_gate, "a", "b", 0.9, 0.13), "a", "b") if p_gate else None
    return Column(n, p)


def test_contacts_land_on_their_rows_and_reach_the_band_by_extension():
    n = Pin("x", "contact", 2, "n")
    p = Pin("x", "contact", 2, "p")
    assert landing(n, 0.84, ROWS) == 0
    assert landing(n, 1.26, ROWS) == 1
    assert landing(n, 2.52, ROWS) is None
    assert landing(p, 2.94, ROWS) == 0
    assert landing(p, 2.10, ROWS) == 1
    assert landing(p, 0.84, ROWS) is None
    assert all(landing(Pin("x", "cross", 2, "np"), t, ROWS) == 0 for t in ROWS.trunks)


def test_gate_pads_land_on_the_gate_rows():
    # Fingers narrow enough for the low and high rows take a pad on any of the three
    shared = Pin("a", "gate", 1, "np", column=column("a", "a"))
    assert [landing(shared, t, ROWS) for t in ROWS.trunks] == [None, 0, 0, 0, None, None]
    # Wider ones only on the middle row, whose pad stretches to the others
    wide = Column(Placed(Finger("MN", 0, "n", "a", "x", "y", 0.565, 0.13), "x", "y"),
                  Placed(Finger("MP", 0, "p", "a", "x", "y", 0.985, 0.13), "x", "y"))
    assert [landing(Pin("a", "gate", 1, "np", column=wide), t, ROWS) for t in ROWS.trunks] == \
        [None, 1, 0, 1, None, None]
    split_n = Pin("a", "gate", 1, "n", column=column("a", "b"))
    split_p = Pin("b", "gate", 1, "p", column=column("a", "b"))
    assert [landing(split_n, t, ROWS) for t in ROWS.trunks] == [None, 0, None, None, None, None]
    assert [landing(split_p, t, ROWS) for t in ROWS.trunks] == [None, None, None, 0, None, None]


def default_order(cell, folder):
    """The default order of a cell and its route, which the router tests below were worked out on."""
    from colser.cellinput import read_input
    from colser.fold import fold
    from colser.netlist import read_cdl
    from colser.order import order

    circuit = read_cdl(folder / f"{cell}.cdl", cell)
    options = read_input(folder / f"{cell}.toml", cell, circuit)
    sequence = order(fold(circuit.devices, ROWS), circuit, options["pairs"])
    ports = [port for port in circuit.ports if port not in ("VDD", "VSS")]
    return {"sequence": sequence, "plan": Router(sequence, ROWS, ports).route()}


def cross_case():
    from pathlib import Path

    return default_order("hzinv_cross_case", Path(__file__).resolve().parent / "cases" / "cells")


@pytest.fixture(scope="module")
def hzinv_default():
    from conftest import ROOT

    return default_order("hzinv_1", ROOT / "cells")


def test_cross_case_routes_its_inputs_on_the_gate_rows():
    plan = cross_case()["plan"]
    assert plan.trunks == {"A1": 1.26, "A2": 2.10}
    assert set(plan.stubs) == {"Y1", "Y2"}


def test_hzinv_needs_the_search(hzinv_default):
    # Each output joins an N drain on one side of its stage to a P drain on the other. A greedy
    # router gives the inputs the first runs and leaves the outputs no way through the band.
    router = Router(hzinv_default["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    plan = router.route()
    print(plan.trunks, plan.runs, router.attempts)
    assert plan.trunks == {"A2": 1.68}
    assert plan.runs == {"A1": (1.26, 1, 5), "Y1": (2.10, 0, 4), "Y2": (2.10, 4, 8)}
    assert router.attempts > len(router.nets_in_order)


def test_search_stops_at_its_attempt_count(hzinv_default, monkeypatch):
    import colser.route

    monkeypatch.setattr(colser.route, "ATTEMPTS", 3)
    with pytest.raises(RouteError, match="no route after 3 attempts"):
        Router(hzinv_default["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"]).route()


def test_a_pin_fixed_off_the_grid_is_refused(hzinv_default):
    with pytest.raises(RouteError, match="not a trunk track"):
        Router(hzinv_default["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"], {"A1": 1.0}).route()


def test_a_net_with_every_track_taken_is_refused(hzinv_default):
    router = Router(hzinv_default["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    for track in ROWS.trunks:
        router.busy[track].append((0, 100, "blocker"))
    with pytest.raises(RouteError, match="finds no track"):
        router.route()


def nand_case():
    from pathlib import Path

    return default_order("nand2_case", Path(__file__).resolve().parent / "cases" / "cells")


def test_a_run_on_a_gate_row_wins_at_equal_cost():
    plan = nand_case()["plan"]
    assert plan.runs == {"Y": (1.26, 2, 4)}
    pads = {p.net: p.pad for p in plan.pins if p.kind == "gate"}
    # The run holds the low row at B's column, so B's pad moves to the high row
    assert pads == {"A": "low", "B": "high"}


def test_crossing_straps_block_runs():
    router = Router(cross_case()["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    pins = [p for p in router.pins if p.net == "A1"]
    kinds = {kind for _, kind, _, _ in router.options("A1", pins, 1, 7)}
    assert kinds == {"trunk"}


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
    from colser.route import RUN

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


def test_a_jogged_pad_stays_low_and_stretches_across_the_band():
    from colser.route import pad_for

    left = column("a", "b")
    right = column("b", "a")
    right.jog = "p_down"
    pin = Pin("b", "gate", 3, "n", column=right)
    assert [landing(pin, t, ROWS) for t in ROWS.trunks] == [None, 0, 1, 1, None, None]
    assert pad_for(pin, 2.10, ROWS) == ("low", 2.10)
    assert pad_for(pin, 1.26, ROWS) == ("low", None)
    assert left.jog == ""


def test_the_middle_pad_leaves_m1b_to_runs_on_the_tracks_beside_it():
    pad = ROWS.band_metal("mid_pad")
    assert metal1_gap(pad, ROWS.band_metal("run", 1.26)) == rule("M1.b")
    assert metal1_gap(pad, ROWS.band_metal("run", 2.10)) == rule("M1.b")
    # Wide enough for the area rule, and one grid step a side narrower is not
    height = pad[1] - pad[0]
    assert ROWS.mid_pad_width * height >= rule("M1.d")
    assert (ROWS.mid_pad_width - 0.01) * height < rule("M1.d")


def test_pads_at_and_just_past_the_split_rows():
    def full(n_width, p_width):
        return Column(Placed(Finger("MN", 0, "n", "a", "x", "y", n_width, 0.13), "x", "y"),
                      Placed(Finger("MP", 0, "p", "a", "x", "y", p_width, 0.13), "x", "y"))

    from colser.route import pad_rows

    assert pad_rows(Pin("a", "gate", 1, "np", column=full(0.56, 0.98)), ROWS) == ["mid", "low", "high"]
    assert pad_rows(Pin("a", "gate", 1, "np", column=full(0.565, 0.98)), ROWS) == ["mid", "high"]
    assert pad_rows(Pin("a", "gate", 1, "np", column=full(0.56, 0.985)), ROWS) == ["mid", "low"]
    # A lone N finger may take the high row at any width, and a split gate only its own row
    lone = Column(Placed(Finger("MN", 0, "n", "a", "x", "y", 0.9, 0.13), "x", "y"), None)
    assert pad_rows(Pin("a", "gate", 1, "n", column=lone), ROWS) == ["mid", "high"]
    assert pad_rows(Pin("a", "gate", 1, "n", column=column("a", "b")), ROWS) == ["low"]
    assert pad_rows(Pin("b", "gate", 1, "p", column=column("a", "b")), ROWS) == ["high"]


def test_a_pad_beside_another_net_pad_of_the_next_gate_is_crowded():
    router = Router(cross_case()["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    router.band.clear()
    router.take("x", [(3, "mid", ROWS.band_metal("low_pad"), ("gate", 3))])
    # On the neighbouring gate column a middle pad comes within M1.b of it, a high pad does not
    assert router.crowded("y", [(5, "mid", ROWS.band_metal("mid_pad"), ("gate", 5))]) == 1
    assert router.crowded("y", [(5, "mid", ROWS.band_metal("high_pad"), ("gate", 5))]) == 0
    assert router.crowded("x", [(5, "mid", ROWS.band_metal("mid_pad"), ("gate", 5))]) == 0
    # Two gate columns away there is a contact between, which the pads do not crowd
    assert router.crowded("y", [(7, "mid", ROWS.band_metal("mid_pad"), ("gate", 7))]) == 0
