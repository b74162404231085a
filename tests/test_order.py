"""Order and cut count."""

import pytest

from colser.fold import Finger, fold
from colser.netlist import read_cdl
from colser.order import Column, OrderError, Placed, Sequence, Slot, best_order, channel_groups, count_cuts, order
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


def test_copies_face_across_the_gap():
    circuit, fingers = hzinv()
    sequence = order(fingers, circuit, [("Y1", "Y2")])
    assert [s["strips"] for s in sequence.stages] == [2, 2]
    assert all(s["facing"] for s in sequence.stages)
    gap = [s for s in sequence.slots if s.pair_gap]
    assert len(gap) == 1
    assert (gap[0].n_left, gap[0].n_right, gap[0].p_left, gap[0].p_right) == ("VSS", "VSS", "Y1", "Y2")
    assert [c.copy for c in sequence.columns] == [1, 1, 2, 2]


def test_stack_nodes_take_no_contact():
    circuit, fingers = hzinv()
    sequence = order(fingers, circuit, [("Y1", "Y2")])
    inner = [s for s in sequence.slots if s.n_shared]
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
