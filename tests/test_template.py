"""Row template against the specification."""

import pytest

from colser.layout import template
from colser.spec import SPEC, table_value
from colser.layout.template import Rows

# Template table rows and their constants
TEMPLATE = {
    "Site width": (template.SITE_WIDTH, "um"),
    "Track pitch": (template.TRACK, "um"),
    "Row cell height": (template.ROW_TRACKS, "tracks"),
    "Rail width": (template.RAIL_WIDTH, "um"),
    "NWell bottom edge": (template.NWELL_BOTTOM, "um"),
    "NWell beyond the top edge": (template.NWELL_ABOVE_TOP, "um"),
    "NWell beyond the side edges": (template.NWELL_BESIDE, "um"),
    "pSD bottom edge": (template.PSD_BOTTOM, "um"),
    "pSD below the top edge": (template.PSD_BELOW_TOP, "um"),
    "pSD either side of the bottom edge": (template.PSD_TAP_HALF, "um"),
}


def template_rows():
    """First and second cells of each body row of the Template table."""
    lines = SPEC.read_text().splitlines()
    assert "## Template" in lines, "the specification has no Template section"
    rows = {}
    for line in lines[lines.index("## Template") + 1:]:
        if line.startswith("#"):
            break
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] not in ("Item", "---"):
            rows[cells[0]] = cells[1]
    return rows


@pytest.mark.parametrize("name", TEMPLATE)
def test_spec_value(name):
    constant, unit = TEMPLATE[name]
    value = table_value(name, unit=unit)
    print(f"{name}: spec {value} {unit}, template {constant}")
    assert value == constant


def test_every_row_is_checked():
    rows = template_rows()
    assert rows.pop("Site") == template.SITE_NAME
    assert set(rows) == set(TEMPLATE)


# Vertical plan of a 9-track cell

def test_nine_track_rows():
    rows = Rows(9)
    print(rows.summary())

    # Track grid, M1.b plus half a Via1 pad of V1.a + 2 V1.c off each rail
    assert rows.trunks == [0.84, 1.26, 1.68, 2.10, 2.52, 2.94]

    # Layout choice: the second trunk and the third from the top
    assert [rows.gate_low, rows.gate_high] == [1.26, 2.10]

    # N bottom: pSD.j from the tap pSD; N top: Cnt.e from the low gate contact
    assert [rows.n_bottom, rows.n_top_max] == [0.48, 1.04]

    # P bottom: Cnt.e from the high gate contact; P top: pSD.i inside the pSD top edge
    assert [rows.p_bottom_min, rows.p_top] == [2.32, 3.30]


def test_gate_rows_by_name():
    # The high row is the third trunk from the top, so it moves up with the track count
    for tracks, expected in ((9, [1.26, 1.68, 2.10]), (10, [1.26, 1.68, 2.52])):
        rows = Rows(tracks)
        heights = [rows.gate_row(name) for name in ("low", "mid", "high")]
        print(f"{tracks} tracks: gate rows {heights}")
        assert heights == expected == rows.summary()["gate_rows"]
    with pytest.raises(ValueError, match="no gate row 'top'"):
        Rows().gate_row("top")
    with pytest.raises(ValueError, match="no gate row ''"):
        Rows().gate_row("")


def test_track_counts():
    with pytest.raises(ValueError, match="at least 9 tracks, not 8"):
        Rows(8)
    assert len(Rows(10).trunks) == len(Rows(9).trunks) + 1
