"""Layout report measurements."""

import klayout.db as db
import pytest

from colser.report import ReportError, distance, extract
from conftest import ROOT

DBU = 0.001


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
    with pytest.raises(ReportError, match="within"):
        distance(boxes((0, 0, 1, 1)), boxes((50, 0, 51, 1)), DBU)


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
    from colser.generate import generate

    generate("hzinv_1", tmp_path)
    lvs, layout, names, layers, matched = extract(tmp_path / "gds" / "hzinv_1.gds", ROOT / "cells" / "hzinv_1.cdl", "hzinv_1")
    assert matched
    assert {"Y1", "Y2", "A1", "A2"} <= set(names)
