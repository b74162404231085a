"""Specification reader."""

from pathlib import Path

import pytest

from colser.spec import SpacedRow, SpecError, pair_distance, spaced_rows, spaced_table, table_value

CASES = Path(__file__).parent / "cases" / "spec"


def case(name):
    path = CASES / f"{name}.md"
    assert path.is_file(), f"case file {path.name} is missing from {CASES.name}"
    return path


# Project specification

def test_pair_distance():
    assert pair_distance() == 2.0


def test_hzinv_1_spaced_rows():
    assert spaced_rows("hzinv_1") == [SpacedRow("hzinv_1", "Y1", frozenset("np"), "Y2", frozenset("np"), "any",
                                                 None, "The two outputs of one stage")]


def test_unit_is_exact():
    assert pair_distance(case("pair_1995")) == 1.995
    assert [row.nets() for row in spaced_rows("hzinv_1", case("pair_1995"))] == [("Y1", "Y2")]


def test_rows_of_each_kind():
    rows = spaced_rows("hzlat_1", case("node_rows"))
    assert [(row.nets(), row.first_kinds, row.second_kinds, row.state, row.charge_fc) for row in rows] == [
        (("nq1", "nq2"), frozenset("n"), frozenset("n"), "stored1", 26.41),
        (("gn1", "GATE2"), frozenset(), frozenset(), "stored0", 1000.0),
        (("nq3", "nq4"), frozenset("p"), frozenset("p"), "stored0", 16.5),
    ]
    assert rows[0].label() == "nq1 (N) with nq2 (N) in stored1"
    assert spaced_rows("nokit_cell", case("node_rows")) == []


def test_table_rows_keep_their_lines():
    table = spaced_table(case("node_rows"))
    print("\n".join(line for line, _ in table))
    assert [row.cell for _, row in table] == ["hzinv_1", "hzlat_1", "hzlat_1", "hzlat_1"]
    assert table[0] == ("| hzinv_1 | Y1 | N, P | Y2 | N, P | any | | The two outputs of one stage |",
                        SpacedRow("hzinv_1", "Y1", frozenset("np"), "Y2", frozenset("np"), "any", None,
                                  "The two outputs of one stage"))
    assert [row for _, row in table[1:]] == spaced_rows("hzlat_1", case("node_rows"))


def test_clock_phase_states():
    rows = spaced_rows("hzdff_1", case("node_phase_states"))
    assert [(row.nets(), row.state) for row in rows] == [
        (("mq1", "mq4"), "stored0_clkhigh"), (("sq1", "sq3"), "stored1_clklow"), (("sq1", "sq3"), "stored1")]
    assert rows[1].key() != rows[2].key()
    print([row.label() for row in rows])


def test_row_key_ignores_the_order_of_its_nodes():
    first = SpacedRow("hzlat_1", "nq1", frozenset("n"), "nq4", frozenset("p"), "stored0")
    second = SpacedRow("hzlat_1", "nq4", frozenset("p"), "nq1", frozenset("n"), "stored0", 16.5)
    assert first.key() == second.key()
    assert first.key() != SpacedRow("hzlat_1", "nq1", frozenset("p"), "nq4", frozenset("n"), "stored0").key()
    assert first.key() != SpacedRow("hzlat_1", "nq1", frozenset("n"), "nq4", frozenset("p"), "stored1").key()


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
    ("node_empty", r"node_empty.md:6: a spaced-node row needs a cell, two nodes with their diffusions and a state"),
    ("no_node_table", "no spaced-node table"),
    ("node_old_columns", "the spaced-node table's columns are Cell, Node, Diffusion"),
    ("node_bad_diffusion", "the diffusion 'NP' is not one of N, P, N, P, none"),
    ("node_bad_state", "the state 'hold' is not stored0 or stored1, either with a phase"),
    ("node_bad_phase", "the state 'stored0_' is not stored0 or stored1"),
    ("node_bad_stored", "the state 'stored2_clklow' is not stored0 or stored1"),
    ("node_bad_charge", "the least charge reads '0.02 pC', not a charge in fC"),
    ("node_twice", "a spaced-node row names nq1 twice"),
    ("node_repeated", "repeats a row of hzlat_1"),
    ("node_short_row", "a spaced-node row needs a cell, two nodes"),
])
def test_spaced_rows_refused(name, message):
    path = case(name)
    with pytest.raises(SpecError, match=message) as caught:
        spaced_rows("hzlat_1", path)
    print(f"{name}: {caught.value}")

    # Refuse the row for every cell, not only for the one asked
    if name != "node_repeated":
        with pytest.raises(SpecError, match=message):
            spaced_rows("nokit_cell", path)


@pytest.mark.parametrize("read", [pair_distance, lambda path: spaced_rows("hzinv_1", path)],
                         ids=["pair_distance", "spaced_rows"])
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
