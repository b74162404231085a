"""Generator input reader."""

from pathlib import Path

import pytest

from colser.layout.cellinput import InputError, read_input
from colser.netlist import read_cdl

CELLS = Path(__file__).parent.parent / "cells"

BASE = """\
cell = "hzinv_1"
kind = "row"
tracks = 9
pairs = [["Y1", "Y2"]]
"""


def edit(old, new):
    assert old in BASE, f"{old!r} is not in the base input"
    return BASE.replace(old, new)


def write(tmp_path, text):
    path = tmp_path / "hzinv_1.toml"
    path.write_text(text)
    return path


@pytest.fixture
def circuit():
    return read_cdl(CELLS / "hzinv_1.cdl", "hzinv_1")


# Accepted inputs

def test_committed_input(circuit):
    data = read_input(CELLS / "hzinv_1.toml", "hzinv_1", circuit)
    print(data)
    assert data == {"cell": "hzinv_1", "kind": "row", "tracks": 9, "variant": "",
                    "pairs": [("Y1", "Y2")], "unpaired": "", "pins": {"A1": 2, "A2": 1}}


def test_nine_track_slice(tmp_path, circuit):
    text = edit('"row"', '"slice"') + 'variant = "a"\npins = { Y1 = 2 }\n'
    data = read_input(write(tmp_path, text), "hzinv_1", circuit)
    assert (data["kind"], data["tracks"], data["variant"], data["pins"]) == ("slice", 9, "a", {"Y1": 2})


def test_unpaired_cell_gives_its_reason(tmp_path, circuit):
    text = edit('[["Y1", "Y2"]]', "[]") + 'unpaired = "a generator case"\n'
    assert read_input(write(tmp_path, text), "hzinv_1", circuit)["unpaired"] == "a generator case"


def test_thirteen_track_block(tmp_path, circuit):
    text = edit('"row"', '"block"').replace("tracks = 9", "tracks = 13")
    data = read_input(write(tmp_path, text), "hzinv_1", circuit)
    assert (data["kind"], data["tracks"], data["variant"]) == ("block", 13, "")


# Refused inputs

BAD = {
    "garbled": (edit("tracks = 9", "tracks = = 9"), "Invalid"),
    "missing_key": (edit("tracks = 9\n", ""), "'tracks' is missing"),
    "old_pair_gap": (BASE + "pair_gap = 2.0\n", r"unknown keys \['pair_gap'\]"),
    "unknown_key": (BASE + "height = 3.78\n", r"unknown keys \['height'\]"),
    "wrong_cell": (edit('"hzinv_1"', '"hzlat_1"'), "describes hzlat_1, not hzinv_1"),
    "kind": (edit('"row"', '"column"'), "kind must be 'row', 'slice' or 'block'"),
    "block_variant": (edit('"row"', '"block"') + 'variant = "a"\n', "a block cell has no pin variant"),
    "tracks_8": (edit('"row"', '"slice"').replace("tracks = 9", "tracks = 8") + 'variant = "a"\n', "at least 9"),
    "row_tracks_10": (edit("tracks = 9", "tracks = 10"), "a row cell is 9 tracks high"),
    "slice_no_variant": (edit('"row"', '"slice"').replace("tracks = 9", "tracks = 10"), "a slice needs variant"),
    "net_twice": (edit('[["Y1", "Y2"]]', '[["Y1", "Y2"], ["Y2", "A1"]]'), "a net is in two pairs"),
    "net_unknown": (edit('"Y2"', '"Y3"'), "pair net Y3 is not in the netlist"),
    "pin_not_port": (BASE + "pins = { np1 = 3 }\n", "pin np1 is not a port"),
    "no_pairs": (edit('[["Y1", "Y2"]]', "[]"), "must say why in 'unpaired'"),
    "no_pairs_blank_reason": (edit('[["Y1", "Y2"]]', "[]") + 'unpaired = " "\n', "must say why in 'unpaired'"),
    "unpaired_not_text": (edit('[["Y1", "Y2"]]', "[]") + "unpaired = true\n", "as text"),
    "pairs_and_unpaired": (BASE + 'unpaired = "none"\n', "a cell with pairs is not unpaired"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_refused(tmp_path, circuit, case):
    text, message = BAD[case]
    with pytest.raises(InputError, match=message) as caught:
        read_input(write(tmp_path, text), "hzinv_1", circuit)
    print(f"{case}: {caught.value}")


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot read .*absent.toml: No such file"):
        read_input(tmp_path / "absent.toml", "hzinv_1")


def test_binary_file(tmp_path):
    path = tmp_path / "hzinv_1.toml"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(InputError):
        read_input(path, "hzinv_1")
