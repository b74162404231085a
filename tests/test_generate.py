"""Generator runs end to end."""

import json
import re
import shutil

import pytest

from colser.layout.generate import generate, main
from colser.layout.report import ReportError
from conftest import CASES, ROOT


def cell_folder(tmp_path, toml=None, cdl=None):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(cdl or ROOT / "cells" / "hzinv_1.cdl", folder / "hzinv_1.cdl")
    shutil.copy(toml or ROOT / "cells" / "hzinv_1.toml", folder / "hzinv_1.toml")
    return folder


def spec_with_limit(tmp_path, limit):
    text = (ROOT / "doc" / "spec.md").read_text().replace("| Redundant pair distance | 2.0 um |",
                                                         f"| Redundant pair distance | {limit} um |")
    path = tmp_path / "spec.md"
    path.write_text(text)
    return path


def test_hzinv_writes_every_view(tmp_path):
    result = generate("hzinv_1", tmp_path / "build", cell_folder(tmp_path))
    for part in ("gds/hzinv_1.gds", "lef/hzinv_1.lef", "report/hzinv_1.json"):
        assert (tmp_path / "build" / part).exists()
    assert result["width_um"] == 4.8 and result["height_um"] == 3.78
    assert 2.0 <= result["pairs"][0]["distance_um"] < 2.01
    # The inputs keep the trunks that the cell's pins ask for
    print(result["routes"])
    assert result["routes"]["A1"] == ["Metal2 1.68 from 3 to 5"] and result["routes"]["A2"] == ["Metal2 1.26 from 1 to 7"]
    assert result["doglegs"] == 0
    lef = (tmp_path / "build" / "lef" / "hzinv_1.lef").read_text()
    for pin in ("A1", "A2", "Y1", "Y2", "VDD", "VSS"):
        assert f"PIN {pin}\n" in lef


def test_hzlat_keeps_every_row_apart(tmp_path):
    from colser.spec import spaced_rows

    folder = tmp_path / "cells"
    folder.mkdir()
    for suffix in ("cdl", "toml"):
        shutil.copy(ROOT / "cells" / f"hzlat_1.{suffix}", folder / f"hzlat_1.{suffix}")
    result = generate("hzlat_1", tmp_path / "build", folder)
    measured = [pair for pair in result["pairs"] if pair["distance_um"] is not None]
    print({pair["label"]: pair["distance_um"] for pair in measured})
    rows = spaced_rows("hzlat_1")
    assert len(result["pairs"]) == len(rows) and measured
    assert min(pair["distance_um"] for pair in measured) >= 2.0
    assert result["kind"] == "row" and result["tracks"] == 9
    assert result["layout_matches_netlist"] and result["ok"] and result["problems"] == []
    assert result["search"]["tracks"] == 9 and result["search"]["heights"] == []


def test_hzlat_fails_where_no_counted_order_fits(tmp_path, capsys, monkeypatch):
    # The first three orders that the search counts all overflow a cut
    monkeypatch.setattr("colser.layout.order.ORDERS_COUNTED", 3)
    folder = hzlat_folder(tmp_path)
    assert main(["hzlat_1", "--build", str(tmp_path / "build"), "--cells-dir", str(folder)]) != 0
    error = capsys.readouterr().err
    print(error)
    assert error.strip() == (
        "hzlat_1: error: no order routes (9 tracks: 3 orders counted, 0 passed the count, 0 routed); first count "
        "failure: cut 16 between diffusion nq22/VDD/D2 and gate MNF2.0/MPI2.0: 7 wires cross (D2, GATE2, gn2, nq1, "
        "nq22, nq3, nq4) and the tracks that their pins reach hold 6 of them")


def test_a_cell_whose_orders_route_nowhere_names_the_first_route_failure(monkeypatch):
    from colser.layout.generate import layout
    from colser.layout.route import RouteError

    # Every order of celem_case passes the count and needs more than one round
    monkeypatch.setattr("colser.layout.route.ROUNDS", 1)
    with pytest.raises(RouteError) as caught:
        layout("celem_case", CASES / "cells")
    print(caught.value)
    assert str(caught.value) == (
        "no order routes (9 tracks: 8 orders counted, 8 passed the count, 8 routed); first route failure: no route "
        "after 1 rounds: nets still meet at 2 places, the first Metal1 at position 2 right (Y, x)")


# Search figures of every height tried

def block_folder(tmp_path, source, cell, tracks):
    """A copy of a cell's input as a block that may grow to the given tracks."""
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(source / f"{cell}.cdl", folder / f"{cell}.cdl")
    text = re.sub(r"tracks = \d+", f"tracks = {tracks}", (source / f"{cell}.toml").read_text())
    (folder / f"{cell}.toml").write_text(text.replace('kind = "row"', 'kind = "block"'))
    return folder


def tried(*heights):
    """The figures that the generator's error gives for each height, as (tracks, counted, passed, routed)."""
    return "; ".join(f"{tracks} tracks: {counted} orders counted, {passed} passed the count, {routed} routed"
                     for tracks, counted, passed, routed in heights)


def failed_layout(cell, folder, error):
    from colser.layout.generate import layout

    with pytest.raises(error) as caught:
        layout(cell, folder)
    print(caught.value)
    return str(caught.value)


def test_a_block_that_fails_the_count_at_every_height_gives_each_height(tmp_path, monkeypatch):
    from colser.layout.order import OrderError

    # Two orders of hzdff_1 overflow a cut at every height up to 12 tracks
    monkeypatch.setattr("colser.layout.order.ORDERS_COUNTED", 2)
    message = failed_layout("hzdff_1", block_folder(tmp_path, ROOT / "cells", "hzdff_1", 12), OrderError)
    figures = tried((9, 2, 0, 0), (10, 2, 0, 0), (11, 2, 0, 0), (12, 2, 0, 0))
    assert message.startswith(f"no order routes ({figures}); first count failure: cut ")
    assert "route failure" not in message


def test_a_block_whose_one_passed_order_fails_the_route_gives_each_height(tmp_path, monkeypatch):
    from colser.layout.route import RouteError

    # A third order passes the count at 12 tracks and finds no route there
    monkeypatch.setattr("colser.layout.order.ORDERS_COUNTED", 3)
    message = failed_layout("hzdff_1", block_folder(tmp_path, ROOT / "cells", "hzdff_1", 12), RouteError)
    figures = tried((9, 3, 0, 0), (10, 3, 0, 0), (11, 3, 0, 0), (12, 3, 1, 1))
    assert message.startswith(f"no order routes ({figures}); first count failure: cut ")
    assert "; first route failure: no route after " in message


def test_a_block_that_passes_the_count_and_fails_the_route_at_every_height_gives_each_height(tmp_path, monkeypatch):
    from colser.layout.route import RouteError

    # Every order of buflatch_case that passes the count needs more than one round to route
    monkeypatch.setattr("colser.layout.order.ORDERS_COUNTED", 3)
    monkeypatch.setattr("colser.layout.route.ROUNDS", 1)
    message = failed_layout("buflatch_case", block_folder(tmp_path, CASES / "cells", "buflatch_case", 10), RouteError)
    figures = tried((9, 3, 2, 2), (10, 3, 3, 3))
    assert message.startswith(f"no order routes ({figures}); first route failure: no route after 1 rounds")
    assert "count failure" not in message


# Search figures that the documents give

SPEC_HZLAT = re.compile(r"hzlat_1 passes at (\d+) tracks and is a row cell\.")
SPEC_HZDFF = re.compile(
    r"At (\d+) tracks (\d+) of the (\d+) orders that the generator counts pass the count and none of the (\d+) "
    r"routed routes, at (\d+) tracks (\d+) pass and none of (\d+) routes, and at (\d+) tracks \(([\d.]+) um\) "
    r"(\d+) of (\d+) routed orders route, so hzdff_1 is drawn there\.")
README_LIMIT = re.compile(
    r"(\w+), (\w+) and (\w+) have more orders than the search counts, so each counts (\d+) orders at every height "
    r"it tries, and hzdff_1 tries (\d+), (\d+) and (\d+) tracks, counting and routing (\d+) orders at each of the "
    r"first two\.")
README_STAGE = re.compile(
    r"hzdff_1 takes the whole of the cells stage: it counts (\d+) orders and routes (\d+) of them at (\d+) and at "
    r"(\d+) tracks before it routes at (\d+)\.")


def built_report(path):
    """A layout report that make has written; a missing one fails the test rather than skipping it."""
    if not path.is_file():
        pytest.fail(f"{path} is missing, so make must run before the unit tests")
    return json.loads(path.read_text())


def cell_report(cell):
    folder = "report" if (ROOT / "cells" / f"{cell}.toml").is_file() else "cases/report"
    return built_report(ROOT / "build" / folder / f"{cell}.json")


def heights_tried(report):
    """(tracks, orders counted, counts passed, orders routed, routes found) of each height, least first."""
    search = report["search"]
    return [(height["tracks"], height["orders_counted"], height["counts_passed"], height["orders_routed"],
             height["routes_found"]) for height in search["heights"] + [search]]


def claim(pattern, document):
    text = (ROOT / document).read_text()
    found = pattern.search(" ".join(text.split()))
    assert found, f"{document} no longer has the sentence '{pattern.pattern[:60]}...' that this test reads"
    return [float(value) if "." in value else int(value) if value.isdigit() else value for value in found.groups()]


def test_specification_gives_the_search_of_the_built_cells():
    (tracks,) = claim(SPEC_HZLAT, "doc/spec.md")
    hzlat = cell_report("hzlat_1")
    print(f"hzlat_1: {hzlat['kind']}, {heights_tried(hzlat)}")
    assert (hzlat["kind"], hzlat["tracks"], hzlat["search"]["heights"]) == ("row", tracks, [])

    first, passed, counted, routed, second, passed_next, routed_next, drawn, height, routes, routed_last = \
        claim(SPEC_HZDFF, "doc/spec.md")
    hzdff = cell_report("hzdff_1")
    found = heights_tried(hzdff)
    print(f"hzdff_1: {found}, {hzdff['height_um']} um")
    assert found[:2] == [(first, counted, passed, routed, 0), (second, counted, passed_next, routed_next, 0)]
    assert len(found) == 3 and (found[2][0], found[2][3], found[2][4]) == (drawn, routed_last, routes)
    assert hzdff["height_um"] == height


def test_readme_gives_the_search_of_the_built_cells():
    from colser.layout.order import ORDERS_COUNTED

    *cells, counted, first, second, drawn, routed = claim(README_LIMIT, "README.md")
    assert counted == ORDERS_COUNTED
    for cell in cells:
        found = heights_tried(cell_report(cell))
        print(f"{cell}: {found}")
        assert all(height[1] == counted for height in found), f"{cell} counts fewer than {counted} orders"
    found = heights_tried(cell_report("hzdff_1"))
    assert [height[0] for height in found] == [first, second, drawn]
    assert [height[3] for height in found[:2]] == [routed, routed]

    counted, routed, first, second, drawn = claim(README_STAGE, "README.md")
    assert [height[0] for height in found] == [first, second, drawn]
    assert [height[1] for height in found[:2]] == [counted, counted]
    assert [height[3] for height in found[:2]] == [routed, routed]


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="absent.json is missing"):
        built_report(tmp_path / "absent.json")


def draw_spaced_at(monkeypatch, distance):
    """Have the generator keep spaced nodes at distance while the report keeps the specification's."""
    import colser.layout.generate

    monkeypatch.setattr(colser.layout.generate, "pair_distance", lambda spec: distance)


def test_pair_just_under_the_limit_fails(tmp_path, capsys, monkeypatch):
    draw_spaced_at(monkeypatch, 1.95)
    build = tmp_path / "build"
    with pytest.raises(ReportError, match=r"Y1 \(N/P\) and Y2 \(N/P\) are 1\.9\d\d um apart, under 2\.000 um"):
        generate("hzinv_1", build, cell_folder(tmp_path))
    assert "BELOW THE LIMIT" in capsys.readouterr().out

    # Keep the failed drawing where no later step reads it
    for part in ("gds/hzinv_1.gds", "lef/hzinv_1.lef", "report/hzinv_1.json"):
        assert not (build / part).exists() and (build / "rejected" / part).is_file()
    report = json.loads((build / "rejected" / "report" / "hzinv_1.json").read_text())
    assert report["ok"] is False


def test_a_failed_run_removes_the_earlier_outputs(tmp_path, monkeypatch):
    build = tmp_path / "build"
    generate("hzinv_1", build, cell_folder(tmp_path))
    with monkeypatch.context() as patched:
        draw_spaced_at(patched, 1.95)
        with pytest.raises(ReportError):
            generate("hzinv_1", build, tmp_path / "cells")
    assert not any((build / part).exists() for part in ("gds/hzinv_1.gds", "lef/hzinv_1.lef", "report/hzinv_1.json"))
    assert (build / "rejected" / "gds" / "hzinv_1.gds").is_file()
    generate("hzinv_1", build, tmp_path / "cells")
    assert not any((build / "rejected").rglob("*.*"))


def test_limit_comes_from_the_specification(tmp_path, monkeypatch):
    folder = cell_folder(tmp_path)
    wider = generate("hzinv_1", tmp_path / "build", folder, spec_with_limit(tmp_path, 2.5))
    assert wider["pairs"][0]["limit_um"] == 2.5 and wider["pairs"][0]["distance_um"] >= 2.5 and wider["ok"]
    draw_spaced_at(monkeypatch, 1.95)
    result = generate("hzinv_1", tmp_path / "build2", folder, spec_with_limit(tmp_path, 1.9))
    assert result["pairs"][0]["limit_um"] == 1.9 and result["ok"]


@pytest.mark.parametrize("toml, cdl, says", [
    ("hzinv_1_garbled.toml", None, "hzinv_1.toml"),
    (None, "hzinv_1_garbled.cdl", "MP12 needs drain, gate, source, bulk and a model"),
])
def test_garbled_input_stops_and_writes_nothing(tmp_path, capsys, toml, cdl, says):
    folder = cell_folder(tmp_path, toml and CASES / "cells" / toml, cdl and CASES / "cells" / cdl)
    build = tmp_path / "build"
    assert main(["hzinv_1", "--build", str(build), "--cells-dir", str(folder)]) == 1
    assert says in capsys.readouterr().err
    assert not build.exists() or not any(p.is_file() for p in build.rglob("*"))


def test_lef_pins_follow_the_subcircuit(tmp_path):
    generate("nor2_yfirst_case", tmp_path / "build", CASES / "cells")
    lef = (tmp_path / "build" / "lef" / "nor2_yfirst_case.lef").read_text()
    pins = [line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")]
    print(pins)
    assert pins == ["Y", "A", "B", "VDD", "VSS"]


# Gate classes beyond the library cells (issue: folded devices, width-aware order, pass gates, band spacing)

@pytest.mark.parametrize("cell, fingers", [("nand2_kit_case", 4), ("aoi21_case", 6), ("inv4_case", 8),
                                           ("celem_case", 8), ("tgmux2_case", 10), ("inv16_case", 30)])
def test_cases_at_kit_sizes_come_out(tmp_path, cell, fingers):
    result = generate(cell, tmp_path / "build", CASES / "cells")
    # The report's comparison merges the fingers of a folded device, and of the pass gates folded
    # for split gates
    assert result["layout_matches_netlist"] and result["ok"] and result["fingers"] == fingers
    assert (tmp_path / "build" / "gds" / f"{cell}.gds").is_file()


def test_the_generator_tries_orders_and_keeps_the_narrowest(tmp_path):
    from colser.layout.generate import layout
    from colser.layout.order import ORDERS_ROUTED, ROUTES_COMPARED

    made = layout("celem_case", CASES / "cells")
    search = made["search"]
    assert 1 <= search["routes_found"] <= ROUTES_COMPARED and search["orders_routed"] <= ORDERS_ROUTED
    assert made["drawing"].width == min(search["widths_routed"])


def test_a_small_cell_counts_every_order():
    from colser.layout.generate import layout

    search = layout("hzinv_1", ROOT / "cells")["search"]
    assert (search["tracks"], search["orders_counted"], search["counts_passed"]) == (9, 8, 8)
    assert min(search["widths_routed"]) == 4.8


def run_with_misses(tmp_path, rows, cell, folder):
    """Run the generator on one cell with a pending list of the given rows."""
    pending = tmp_path / "pending"
    pending.write_text("# test list\n" + "".join(f"{row}\n" for row in rows))
    return main([cell, "--build", str(tmp_path / "build"), "--cells-dir", str(folder), "--misses", str(pending)])


def hzlat_folder(tmp_path):
    """hzlat_1 as a 9-track row cell, which stays a miss while the search counts only three orders."""
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(ROOT / "cells" / "hzlat_1.cdl", folder / "hzlat_1.cdl")
    text = re.sub(r"tracks = \d+", "tracks = 9", (ROOT / "cells" / "hzlat_1.toml").read_text()).replace('"block"', '"row"')
    (folder / "hzlat_1.toml").write_text(text)
    return folder


def hzlat_error(folder):
    from colser.layout.generate import layout
    from colser.layout.order import OrderError

    with pytest.raises(OrderError) as caught:
        layout("hzlat_1", folder)
    return str(caught.value)


def test_a_listed_miss_does_not_fail_the_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("colser.layout.order.ORDERS_COUNTED", 3)
    folder = hzlat_folder(tmp_path)
    assert run_with_misses(tmp_path, [f"generate:hzlat_1 {hzlat_error(folder)}"], "hzlat_1", folder) == 0
    assert "listed miss, still open" in capsys.readouterr().out


def test_a_miss_with_another_error_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("colser.layout.order.ORDERS_COUNTED", 3)
    folder = hzlat_folder(tmp_path)
    assert run_with_misses(tmp_path, ["generate:hzlat_1 net S finds no track"], "hzlat_1", folder) == 1
    assert "expects another error" in capsys.readouterr().err


def test_a_listed_miss_that_passes_fails(tmp_path, capsys):
    rows = ["generate:nand2_kit_case cut 2 needs more tracks"]
    assert run_with_misses(tmp_path, rows, "nand2_kit_case", CASES / "cells") == 1
    assert "its generate row on the pending list must go" in capsys.readouterr().err


def test_a_garbled_or_missing_list_fails(tmp_path, capsys):
    assert run_with_misses(tmp_path, ["generate: no cell named"], "nand2_kit_case", CASES / "cells") == 1
    assert "needs a cell" in capsys.readouterr().err
    args = ["nand2_kit_case", "--build", str(tmp_path / "build"), "--misses", str(tmp_path / "missing")]
    assert main(args) == 1
