"""Rule table against the kit's DRC deck."""

import json
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from colser.layout import rules
from colser.layout.deck import DeckError, compare, deck_values

CASES = Path(__file__).parent / "cases" / "rule_decks"
CASE_FILES = sorted(CASES.glob("*.toml"))
DECK_PARTS = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
REQUIRED_CASES = {
    "cnt_b_json_under",
    "cnt_f_literal_garbled",
    "cnt_f_literal_and_description",
    "gat_b_output_removed",
    "json_truncated",
    "nokit_folder",
    "no_such_key",
}


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's DRC deck cannot be read")
    folder = Path(root).joinpath(*DECK_PARTS)
    if not (folder / "ihp-sg13g2.drc").is_file():
        pytest.fail(f"no DRC deck under $PDK_ROOT/{'/'.join(DECK_PARTS)}")
    return folder


# Case helpers

def apply_edit(copy, edit):
    kind = edit["kind"]
    path = copy / edit["file"]
    assert path.is_file(), f"edit target {edit['file']} is not in the deck copy"
    text = path.read_text(encoding="utf-8")
    if kind == "json":
        data = json.loads(text)
        assert edit["key"] in data["drc_rules"], f"{edit['key']} is not in {edit['file']}"
        data["drc_rules"][edit["key"]] = edit["value"]
        text = json.dumps(data, indent=4)
    elif kind == "regex":
        text, count = re.subn(edit["pattern"], edit["replacement"], text, flags=re.MULTILINE)
        assert count == edit["count"], f"{edit['pattern']} matched {count} times in {edit['file']}"
    elif kind == "truncate":
        text = text[:edit["keep"]]
    else:
        pytest.fail(f"unknown edit kind {kind}")
    path.write_text(text, encoding="utf-8")


def prepare_case(case, tmp_path):
    """Copy the kit's deck into tmp_path, apply the case's edits, return the folder to read."""
    copy = tmp_path / "deck"
    shutil.copytree(kit_deck(), copy)
    for edit in case.get("edit", []):
        apply_edit(copy, edit)
    return tmp_path / case.get("folder", "deck")


# Table against the deck

def test_table_matches_kit_deck():
    problems = compare(rules.RULES, kit_deck())
    for line in problems:
        print(line)
    print(f"{len(rules.RULES)} table rules checked, {len(problems)} problems")
    assert problems == []


def test_metal_and_via_loops_expand_to_their_real_range():
    values = deck_values(kit_deck(), rules.RULES)
    metals = sorted(name for name in values if re.fullmatch(r"M\d\.a", name))
    vias = sorted(name for name in values if re.fullmatch(r"V\d\.a", name))
    print(f"metal width rules {metals}, via width rules {vias}")
    assert metals == ["M1.a", "M2.a", "M3.a", "M4.a", "M5.a"]
    assert vias == ["V1.a", "V2.a", "V3.a", "V4.a"]
    assert values["M5.b"] == {0.21}


def test_float_noise_is_not_a_mismatch():
    table = dict(rules.RULES)
    table["Cnt.f"] = 0.07 + 0.04
    assert table["Cnt.f"] != 0.11
    assert compare(table, kit_deck()) == []


def test_one_grid_step_is_caught_on_every_rule():
    shifted = {name: value + rules.GRID for name, value in rules.RULES.items()}
    problems = compare(shifted, kit_deck())
    print(f"{len(problems)} of {len(shifted)} shifted rules caught")
    assert len(problems) == len(shifted)
    for name, line in zip(shifted, problems):
        assert line.startswith(f"{name}: ")


# Derived figures

@pytest.mark.parametrize("figure, expected", [
    (rules.contacted_gate_pitch, 0.51),
    (rules.series_gate_pitch, 0.31),
    (rules.contact_end, 0.34),
    (rules.metal2_min_length, 0.72),
])
def test_derived_figure(figure, expected):
    value = figure()
    print(f"{figure.__name__} = {value}")
    assert value == pytest.approx(expected, abs=1e-9)


# Broken deck cases

def test_case_files_present():
    names = {path.stem for path in CASE_FILES}
    missing = REQUIRED_CASES - names
    assert not missing, f"case files missing from {CASES.name}: {sorted(missing)}"


@pytest.mark.parametrize("case_file", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_broken_deck_is_caught(case_file, tmp_path):
    case = tomllib.loads(case_file.read_text(encoding="utf-8"))
    print(f"case {case_file.stem}: {case['description']}")
    folder = prepare_case(case, tmp_path)

    # Expect a DeckError
    if case["expect"] == "error":
        with pytest.raises(DeckError) as caught:
            compare(rules.RULES, folder)
        message = str(caught.value)
        print(f"  DeckError: {message}")
        for part in case["message"]:
            assert part in message
        return

    # Expect exactly one problem line
    assert case["expect"] == "problem", f"unknown expectation {case['expect']}"
    problems = compare(rules.RULES, folder)
    print(f"  problems: {problems}")
    assert len(problems) == 1
    for part in case["message"]:
        assert part in problems[0]
