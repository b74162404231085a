"""Shared bench helpers."""

import pytest

from colser.benches.bench import kit_stdcells, locked_max, signoff_corner
from conftest import ROOT


class Refused(Exception):
    pass


SETTINGS = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h.sp",
            "SIGNOFF_NETLIST": "n.spice"}


def test_corner_from_signoff():
    corner = signoff_corner("demo", Refused, SETTINGS)
    assert corner["vdd"] == 1.2 and corner["SIGNOFF_CORNER"] == "tt"


@pytest.mark.parametrize("change, says", [
    ({"SIGNOFF_NETLIST": ""}, "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_VDD": "nan"}, "not a positive voltage"),
    ({"SIGNOFF_VDD": "-1.2"}, "not a positive voltage"),
    ({"SIGNOFF_VDD": "1.2V"}, "not a positive voltage"),
    ({"SIGNOFF_CORNER": "tt ss"}, "not a corner name"),
])
def test_bad_settings_fail(change, says):
    with pytest.raises(Refused, match=says):
        signoff_corner("demo", Refused, {**SETTINGS, **change})


def test_locked_rows():
    limits = ROOT / "signoff" / "colser.limits.toml"
    assert locked_max("hzinv_hold.drift_pct", Refused, limits) == 10
    assert locked_max("upset_hzlat.flips", Refused, limits) == 0
    with pytest.raises(Refused, match="have 0 rows"):
        locked_max("nokit.figure", Refused, limits)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(Refused, match="not TOML"):
        locked_max("hzinv_hold.drift_pct", Refused, path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(Refused, match="PDK_ROOT is not set"):
        kit_stdcells(Refused)
