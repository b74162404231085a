"""Layout report measurements."""

import klayout.db as db
import pytest

import math

from colser.layout.draw import write_gds
from colser.layout.generate import layout
from colser.layout.report import ReportError, distance, extract, measure, measure_rows
from colser.spec import SpacedRow
from colser.layout.rules import RULES
from conftest import ROOT

DBU = 0.001


def row(first, first_kinds, second, second_kinds, state="any"):
    return SpacedRow("case", first, frozenset(first_kinds), second, frozenset(second_kinds), state)


Y1_Y2 = row("Y1", "np", "Y2", "np")


def boxes(*corners):
    region = db.Region()
    for x0, y0, x1, y1 in corners:
        region.insert(db.Box(int(x0 / DBU), int(y0 / DBU), int(x1 / DBU), int(y1 / DBU)))
    return region


def test_distance_between_boxes_is_edge_to_edge():
    assert distance(boxes((0, 0, 1, 1)), boxes((2.995, 0, 4, 1)), DBU) == 1.995
    assert distance(boxes((0, 0, 1, 1)), boxes((3.0, 0, 4, 1)), DBU) == 2.0


def test_distance_is_the_least_in_either_order():
    near_and_far = boxes((3.1, 0, 4, 1), (-2.5, 0, -1.5, 1))
    one = boxes((0, 0, 1, 1))
    assert distance(one, near_and_far, DBU) == 1.5
    assert distance(near_and_far, one, DBU) == 1.5


def test_corner_distance_is_euclidean():
    assert distance(boxes((0, 0, 1, 1)), boxes((4, 5, 5, 6)), DBU) == 5.0


def test_overlap_is_zero_and_empty_fails():
    assert distance(boxes((0, 0, 1, 1)), boxes((0.5, 0.5, 2, 2)), DBU) == 0.0
    with pytest.raises(ReportError, match="no diffusion"):
        distance(db.Region(), boxes((0, 0, 1, 1)), DBU)


def test_unreadable_or_wrong_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file")
    with pytest.raises(ReportError, match="cannot read"):
        extract(garbled, ROOT / "cells" / "hzinv_1.cdl", "hzinv_1")
    with pytest.raises(ReportError, match="cannot read"):
        extract(tmp_path / "missing.gds", ROOT / "cells" / "hzinv_1.cdl", "hzinv_1")


def test_gds_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(ReportError, match="no cell hzinv_1"):
        extract(path, ROOT / "cells" / "hzinv_1.cdl", "hzinv_1")


def test_hzinv_nets_are_named_from_the_schematic(tmp_path):
    from colser.layout.generate import generate

    generate("hzinv_1", tmp_path)
    lvs, layout, names, layers, matched = extract(tmp_path / "gds" / "hzinv_1.gds", ROOT / "cells" / "hzinv_1.cdl", "hzinv_1")
    assert matched
    assert {"Y1", "Y2", "A1", "A2"} <= set(names)


# Verdicts

@pytest.fixture(scope="module")
def hzinv_drawn(tmp_path_factory):
    made = layout("hzinv_1", ROOT / "cells")
    gds = tmp_path_factory.mktemp("hzinv") / "hzinv_1.gds"
    write_gds(made["drawing"], gds)
    return made, gds


def test_layout_that_differs_from_its_netlist_fails(hzinv_drawn, tmp_path):
    made, gds = hzinv_drawn
    cdl = tmp_path / "hzinv_1.cdl"
    cdl.write_text((ROOT / "cells" / "hzinv_1.cdl").read_text().replace(
        ".ENDS", "MNX Y1 A1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u\n.ENDS"))
    result = measure("hzinv_1", gds, {**made, "cdl": cdl}, 2.0, [Y1_Y2])
    print(result["problems"])
    assert not result["layout_matches_netlist"] and not result["ok"]
    assert "the layout does not match its netlist" in result["problems"]


def test_cell_without_pairs_fails_unless_it_says_why(hzinv_drawn):
    made, gds = hzinv_drawn
    result = measure("hzinv_1", gds, made, 2.0, [])
    assert not result["ok"] and result["problems"] == ["no redundant pair was measured"]
    options = {**made["options"], "pairs": [], "unpaired": "a generator case"}
    result = measure("hzinv_1", gds, {**made, "options": options}, 2.0, [])
    assert result["ok"] and result["unpaired"] == "a generator case"


def test_each_pair_under_the_limit_is_named(hzinv_drawn):
    made, gds = hzinv_drawn
    drawn = measure("hzinv_1", gds, made, 2.0, [Y1_Y2])["pairs"][0]["distance_um"]
    result = measure("hzinv_1", gds, made, drawn + 0.001, [Y1_Y2])
    assert result["problems"] == [f"Y1 (N/P) and Y2 (N/P) are {drawn:.3f} um apart, under {drawn + 0.001:.3f} um"]
    assert measure("hzinv_1", gds, made, drawn, [Y1_Y2])["ok"]


def mark_distance(features, first, first_row, second, second_row):
    """Least distance between the generator's diffusion marks of two nets, from the placed features."""
    def placed(net, row):
        return [(f.x + m.x0, m.y0, f.x + m.x1, m.y1) for f in features for m in f.marks if m.net == net and m.row == row]

    return min(math.hypot(max(0, max(a[0], b[0]) - min(a[2], b[2])), max(0, max(a[1], b[1]) - min(a[3], b[3])))
               for a in placed(first, first_row) for b in placed(second, second_row))


def test_typed_rows_against_the_generator_marks(hzinv_drawn):
    # Within a row the marks bound each diffusion exactly; across rows they stand as high as the wider
    # gate beside them, so the drawn distance may only be larger
    made, gds = hzinv_drawn
    rows = [row("Y1", "n", "Y2", "n"), row("Y1", "p", "Y2", "p"), row("Y1", "n", "Y2", "p"), row("Y1", "p", "Y2", "n")]
    drawn = measure_rows("hzinv_1", gds, made["cdl"], rows)
    marks = [mark_distance(made["features"], r.first, min(r.first_kinds), r.second, min(r.second_kinds)) for r in rows]
    print(f"drawn {drawn}, marks {marks}")
    assert drawn[0] == pytest.approx(marks[0], abs=1e-3) and drawn[1] == pytest.approx(marks[1], abs=1e-3)
    assert drawn[2] >= marks[2] - 1e-3 and drawn[3] >= marks[3] - 1e-3
    both = measure_rows("hzinv_1", gds, made["cdl"], [Y1_Y2])[0]
    assert both == pytest.approx(min(drawn), abs=1e-4)


def test_a_row_without_diffusion_is_not_measured_and_says_so(hzinv_drawn):
    made, gds = hzinv_drawn
    result = measure("hzinv_1", gds, made, 2.0, [row("A1", "", "Y2", "n")])
    assert result["ok"] and result["pairs"][0]["distance_um"] is None
    from colser.layout.report import pair_line
    assert "not measured: a node has no diffusion in hzinv_1" in pair_line("hzinv_1", result["pairs"][0])


def test_a_row_naming_a_diffusion_the_net_lacks_fails(hzinv_drawn):
    made, gds = hzinv_drawn
    with pytest.raises(ReportError, match="A1 has no N diffusion"):
        measure_rows("hzinv_1", gds, made["cdl"], [row("A1", "n", "Y2", "n")])


def test_cross_stage_distance_from_the_drawn_rectangles(tmp_path):
    made = layout("hzlat_1", ROOT / "cells")
    gds = tmp_path / "hzlat_1.gds"
    write_gds(made["drawing"], gds)
    result = measure("hzlat_1", gds, made, 2.0, [row("nq1", "np", "nq2", "np")])

    # Measure again between the drawn Activ rectangles of the copy-1 and copy-2 nets of different stages
    copies = {}
    for column in made["sequence"].columns:
        for placed in (column.n, column.p):
            if placed is not None and column.copy:
                copies.setdefault((column.stage, column.copy), set()).update({placed.left, placed.right} - {"VDD", "VSS"})
    boxes = {}
    for layer, x0, y0, x1, y1, net in made["drawing"].shapes:
        if layer == "Activ":
            boxes.setdefault(net, []).append((x0, y0, x1, y1))

    def apart(a, b):
        return math.hypot(max(0, max(a[0], b[0]) - min(a[2], b[2])), max(0, max(a[1], b[1]) - min(a[3], b[3])))

    least = min(apart(a, b)
                for (stage_a, copy_a), nets_a in copies.items() if copy_a == 1
                for (stage_b, copy_b), nets_b in copies.items() if copy_b == 2 and stage_b != stage_a
                for net_a in nets_a - nets_b for net_b in nets_b - nets_a
                for a in boxes.get(net_a, []) for b in boxes.get(net_b, []))
    print(f"report {result['least_cross_stage_distance_um']} um between {result['least_cross_stage_nets']}, "
          f"drawn rectangles {least:.4f} um, Act.b {RULES['Act.b']} um")
    assert result["least_cross_stage_distance_um"] == pytest.approx(least, abs=1e-3)
    assert result["least_cross_stage_distance_um"] >= RULES["Act.b"] - 1e-9


def test_a_pair_far_beyond_twenty_um_is_still_measured():
    # A wide cell such as hzdff_1 holds spaced nodes more than 20 um apart
    assert distance(boxes((0, 0, 1, 1)), boxes((31, 0, 32, 1)), DBU) == 30.0
    assert distance(boxes((0, 0, 1, 1)), boxes((50, 0, 51, 1)), DBU) == 49.0
    assert distance(boxes((31, 0, 32, 1)), boxes((0, 0, 1, 1)), DBU) == 30.0
