"""Track assignment."""

import pytest

from colser.order import Column, Placed
from colser.fold import Finger
from colser.route import Pin, RouteError, Router, landing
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
    shared = Pin("a", "gate", 1, "np", column=column("a", "a"))
    assert [landing(shared, t, ROWS) for t in ROWS.trunks] == [None, 0, 1, 0, None, None]
    split_n = Pin("a", "gate", 1, "n", column=column("a", "b"))
    split_p = Pin("b", "gate", 1, "p", column=column("a", "b"))
    assert [landing(split_n, t, ROWS) for t in ROWS.trunks] == [None, 0, None, None, None, None]
    assert [landing(split_p, t, ROWS) for t in ROWS.trunks] == [None, None, None, 0, None, None]


def cross_case():
    from pathlib import Path

    from colser.generate import layout

    return layout("hzinv_cross_case", Path(__file__).resolve().parent / "cases" / "cells")


def test_cross_case_routes_its_inputs_on_the_gate_rows():
    plan = cross_case()["plan"]
    assert plan.trunks == {"A1": 1.26, "A2": 2.10}
    assert set(plan.stubs) == {"Y1", "Y2"}


def test_hzinv_needs_the_search(hzinv_layout):
    # Each output joins an N drain on one side of its stage to a P drain on the other. A greedy
    # router gives both inputs a gate-row run first and leaves the outputs no way through the band.
    router = Router(hzinv_layout["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    plan = router.route()
    print(plan.trunks, plan.runs, router.attempts)
    assert plan.trunks == {"A1": 1.26, "A2": 1.68}
    assert plan.runs == {"Y1": (2.10, 0, 4), "Y2": (2.10, 4, 8)}
    assert router.attempts > len(router.nets_in_order)


def test_search_stops_at_its_attempt_count(hzinv_layout, monkeypatch):
    import colser.route

    monkeypatch.setattr(colser.route, "ATTEMPTS", 3)
    with pytest.raises(RouteError, match="no route after 3 attempts"):
        Router(hzinv_layout["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"]).route()


def test_a_pin_fixed_off_the_grid_is_refused(hzinv_layout):
    with pytest.raises(RouteError, match="not a trunk track"):
        Router(hzinv_layout["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"], {"A1": 1.0}).route()


def test_a_net_with_every_track_taken_is_refused(hzinv_layout):
    router = Router(hzinv_layout["sequence"], ROWS, ["A1", "A2", "Y1", "Y2"])
    for track in ROWS.trunks:
        router.busy[track].append((0, 100, "blocker"))
    with pytest.raises(RouteError, match="finds no track"):
        router.route()


def nand_case():
    from pathlib import Path

    from colser.generate import layout

    return layout("nand2_case", Path(__file__).resolve().parent / "cases" / "cells")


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
    assert not router.open("A1", [(4, "left", "low")])
    assert router.open("Y1", [(4, "left", "low")])
