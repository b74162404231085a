"""Shape comparison of two drawings."""

import gdstk
import pytest

from colser.layout.moved import MovedError, compare, main, shapes


def drawing(path, boxes):
    library = gdstk.Library()
    cell = library.new_cell("box")
    for layer, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=0))
    library.write_gds(str(path))
    return path


def test_a_moved_box_is_named(tmp_path, capsys):
    before = drawing(tmp_path / "before.gds", [(1, 0, 0, 1, 1), (8, 2, 0, 3, 1)])
    after = drawing(tmp_path / "after.gds", [(1, 0, 0, 1, 1), (8, 1.995, 0, 2.995, 1)])
    gone, new = compare(shapes(before, "box"), shapes(after, "box"))
    assert gone == [("Metal1", 2.0, 0.0, 3.0, 1.0)] and new == [("Metal1", 1.995, 0.0, 2.995, 1.0)]
    assert main([str(before), str(after), "box"]) == 0
    assert "Metal1 now at (1.995, 0.000)" in capsys.readouterr().out


def test_same_drawings_differ_in_nothing(tmp_path):
    before = drawing(tmp_path / "before.gds", [(1, 0, 0, 1, 1)])
    assert compare(shapes(before, "box"), shapes(before, "box")) == ([], [])


def test_missing_cell_fails(tmp_path):
    before = drawing(tmp_path / "before.gds", [(1, 0, 0, 1, 1)])
    with pytest.raises(MovedError, match="no cell other"):
        shapes(before, "other")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    assert main([str(path), str(path), "box"]) == 1
