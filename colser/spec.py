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
    except UnicodeDecodeError:
        raise SpecError(f"the specification {path} is not a text file")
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


def spaced_nodes(cell, path=SPEC):
    """Node pairs that the specification keeps apart in one cell."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpecError(f"cannot read the specification {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise SpecError(f"the specification {path} is not a text file")
    header = None
    seen = False
    found = []
    for number, line in enumerate(lines, 1):
        cells = [c.strip() for c in line.strip().strip("|").split("|")] if line.strip().startswith("|") else None
        if cells is None:
            header = None
            continue
        if cells[:3] == ["Cell", "Node", "Node"]:
            header = number
            seen = True
            continue
        if header is None or set(line.replace("|", "").strip()) <= set("-: "):
            continue
        if len(cells) < 3 or not all(cells[:3]):
            raise SpecError(f"{path}:{number}: a spaced-node row needs a cell and two nodes")
        if cells[0] == cell:
            found.append((cells[1], cells[2]))
    if not seen:
        raise SpecError("the specification has no spaced-node table")
    return found
