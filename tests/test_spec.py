"""Specification reader."""

from pathlib import Path

import pytest

from colser.spec import SpecError, pair_distance, spaced_nodes, table_value

CASES = Path(__file__).parent / "cases" / "spec"


def case(name):
    path = CASES / f"{name}.md"
    assert path.is_file(), f"case file {path.name} is missing from {CASES.name}"
    return path


# Project specification

def test_pair_distance():
    assert pair_distance() == 2.0


def test_hzinv_1_spaced_nodes():
    assert spaced_nodes("hzinv_1") == [("Y1", "Y2")]


def test_unit_is_exact():
    assert pair_distance(case("pair_1995")) == 1.995
    assert spaced_nodes("hzinv_1", case("pair_1995")) == [("Y1", "Y2")]


# Refused specifications

@pytest.mark.parametrize("name, message", [
    ("pair_missing", "0 rows named 'Redundant pair distance'"),
    ("pair_twice", "2 rows named 'Redundant pair distance'"),
    ("pair_no_unit", "reads '2.0', not a length in um"),
    ("pair_nm", "reads '2.0 nm', not a length in um"),
    ("pair_not_number", "reads 'two um', not a length in um"),
])
def test_pair_distance_refused(name, message):
    path = case(name)
    with pytest.raises(SpecError, match=message) as caught:
        pair_distance(path)
    print(f"{name}: {caught.value}")


@pytest.mark.parametrize("name, message", [
    ("node_empty", r"node_empty.md:6: a spaced-node row needs a cell and two nodes"),
    ("no_node_table", "no spaced-node table"),
])
def test_spaced_nodes_refused(name, message):
    path = case(name)
    with pytest.raises(SpecError, match=message) as caught:
        spaced_nodes("hzinv_1", path)
    print(f"{name}: {caught.value}")


@pytest.mark.parametrize("read", [pair_distance, lambda path: spaced_nodes("hzinv_1", path)],
                         ids=["pair_distance", "spaced_nodes"])
def test_missing_file(tmp_path, read):
    with pytest.raises(SpecError, match="cannot read the specification .*absent.md"):
        read(tmp_path / "absent.md")


def test_other_unit():
    assert table_value("Redundant pair distance", case("pair_nm"), unit="nm") == 2.0


def test_binary_file(tmp_path):
    path = tmp_path / "spec.md"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(SpecError):
        pair_distance(path)
