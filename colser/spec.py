"""Specification reader."""

import re
from pathlib import Path

SPEC = Path(__file__).resolve().parent.parent / "doc" / "spec.md"


class SpecError(Exception):
    pass


def table_value(name, path=SPEC, unit="um"):
    """The number in the row of a specification table whose first cell is name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpecError(f"cannot read the specification {path}: {error.strerror}")
    found = []
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.strip().startswith("|") and len(cells) >= 2 and cells[0] == name:
            found.append(cells[1])
    if len(found) != 1:
        raise SpecError(f"the specification has {len(found)} rows named '{name}'")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*" + re.escape(unit), found[0])
    if not match:
        raise SpecError(f"the specification's '{name}' reads '{found[0]}', not a length in {unit}")
    return float(match.group(1))


def pair_distance(path=SPEC):
    return table_value("Redundant pair distance", path)
