"""Folding: the fewest fingers that fit, the last one taking the rounding."""

import pytest

from colser.layout.fold import FoldError, contact_width_min, fewest, fold, split
from colser.netlist import Transistor
from colser.layout.template import Rows

ROWS = Rows()


def device(name, kind, w, gate="A", fingers=1, l=0.13):
    drain, source = ("Y", "VSS") if kind == "n" else ("Y", "VDD")
    return Transistor(name, kind, drain, gate, source, source, w, l, fingers)


def widths(fingers, name):
    return [f.width for f in fingers if f.device == name]


def test_nine_track_rows_take_these_fingers():
    # Under a pad on the middle gate row, and under one on the low or high row
    assert (ROWS.n_width_max, ROWS.p_width_max) == (0.96, 1.24)
    assert (ROWS.n_split_max, ROWS.p_split_max) == (0.56, 0.98)


def test_the_last_finger_takes_the_rounding():
    assert split("M", 2.96, 6) == [0.49, 0.49, 0.49, 0.49, 0.49, 0.51]
    assert split("M", 4.48, 5) == [0.895, 0.895, 0.895, 0.895, 0.9]
    assert split("M", 1.12, 2) == [0.56, 0.56]


def test_fingers_add_up_to_the_device_width():
    for w in (0.74, 1.12, 2.96, 4.48, 3.335):
        for count in range(1, 7):
            assert round(sum(split("M", w, count)), 4) == w


@pytest.mark.parametrize("w, count", [(0.96, 1), (0.965, 2), (1.92, 2), (1.925, 3), (2.96, 4)])
def test_fewest_n_fingers_at_and_just_past_the_row(w, count):
    assert fewest(device("M", "n", w), ROWS.n_width_max) == count


@pytest.mark.parametrize("w, count", [(1.24, 1), (1.245, 2), (4.48, 4), (4.96, 4), (4.965, 5)])
def test_fewest_p_fingers_at_and_just_past_the_row(w, count):
    assert fewest(device("M", "p", w), ROWS.p_width_max) == count


@pytest.mark.parametrize("w, count", [(0.56, 1), (0.6, 2), (2.96, 6)])
def test_fewest_fingers_under_a_split_gate(w, count):
    assert fewest(device("M", "n", w), ROWS.n_split_max) == count
    fingers = fold([device("M", "n", w)], ROWS, frozenset({"M"}))
    assert len(fingers) == count and max(f.width for f in fingers) <= ROWS.n_split_max


def test_the_netlist_finger_count_is_a_floor():
    assert fewest(device("M", "n", 0.5, fingers=2), ROWS.n_width_max) == 2


def test_a_wide_inverter_folds_to_four_fingers_in_both_rows():
    # 2.96 um and 4.48 um need 4 fingers each, the kit's own count
    fingers = fold([device("MN", "n", 2.96), device("MP", "p", 4.48)], ROWS)
    assert widths(fingers, "MN") == [0.74] * 4
    assert widths(fingers, "MP") == [1.12] * 4


def test_a_shared_gate_takes_the_six_fingers_of_the_split_rows():
    # Under split gates 2.96 um needs 6 N fingers and 4.48 um 5 P fingers; on one gate both take 6
    fingers = fold([device("MN", "n", 2.96), device("MP", "p", 4.48)], ROWS, frozenset({"MN", "MP"}))
    assert widths(fingers, "MN") == [0.49] * 5 + [0.51]
    assert widths(fingers, "MP") == [0.745] * 5 + [0.755]


def test_a_shared_gate_takes_the_larger_count_in_either_row():
    # N needs more fingers than P, then P more than N
    more_n = fold([device("MN", "n", 2.0), device("MP", "p", 1.2)], ROWS)
    assert (len(widths(more_n, "MN")), len(widths(more_n, "MP"))) == (3, 3)
    more_p = fold([device("MN", "n", 1.0), device("MP", "p", 3.0)], ROWS)
    assert (len(widths(more_p, "MN")), len(widths(more_p, "MP"))) == (3, 3)


def test_the_shared_count_is_dropped_where_a_finger_would_lose_its_contact():
    # 0.5 um in three fingers would be under a contacted diffusion, so N keeps its own count
    fingers = fold([device("MN", "n", 0.5), device("MP", "p", 3.0)], ROWS)
    assert len(widths(fingers, "MN")) == 1 and len(widths(fingers, "MP")) == 3


def test_gates_of_two_devices_in_one_row_fold_on_their_own():
    fingers = fold([device("MN1", "n", 2.0), device("MN2", "n", 0.4), device("MP", "p", 0.9)], ROWS)
    assert [len(widths(fingers, name)) for name in ("MN1", "MN2", "MP")] == [3, 1, 1]


def test_fingers_alternate_source_and_drain():
    fingers = fold([device("MN", "n", 1.2)], ROWS)
    assert [(f.drain, f.source) for f in fingers] == [("Y", "VSS"), ("VSS", "Y")]


def test_a_width_off_the_grid_is_refused():
    with pytest.raises(FoldError, match="off the 5 nm grid"):
        fold([device("MN", "n", 0.7425)], ROWS)


def test_a_device_narrower_than_a_contact_is_refused():
    assert contact_width_min() == 0.30
    fold([device("MN", "n", 0.30)], ROWS)
    with pytest.raises(FoldError, match="narrower than a contacted diffusion"):
        fold([device("MN", "n", 0.295)], ROWS)


def test_a_gate_under_the_rule_is_refused():
    with pytest.raises(FoldError, match="under Gat.a"):
        fold([device("MN", "n", 0.5, l=0.125)], ROWS)


def test_the_rest_is_spread_where_the_last_finger_would_not_fit():
    # 11.84 um in 22 fingers leaves the last one 0.605 um, over the split rows' 0.56 um; spread, 14
    # fingers take 0.54 um and 8 take 0.535 um, and the count stays the fewest
    assert split("M", 11.84, 22) == [0.535] * 21 + [0.605]
    assert split("M", 11.84, 22, 0.56) == [0.535] * 8 + [0.54] * 14
    assert fewest(device("M", "n", 11.84), ROWS.n_split_max) == 22


def test_a_split_device_just_past_the_row_has_no_fold():
    # 0.565 um is over the split rows' 0.56 um, and two fingers would be under a contacted diffusion
    with pytest.raises(FoldError, match="narrower than a contacted diffusion"):
        fold([device("M", "n", 0.565)], ROWS, frozenset({"M"}))
