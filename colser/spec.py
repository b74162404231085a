"""Specification reader."""

import re
from dataclasses import dataclass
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


DIFFUSIONS = {"N": frozenset("n"), "P": frozenset("p"), "N, P": frozenset("np"), "none": frozenset()}
STATE = re.compile(r"any|stored[01](?:_[a-z][a-z0-9]*)?")
HEADER = ["Cell", "Node", "Diffusion", "Node", "Diffusion", "State", "Least charge", "Reason"]


@dataclass(frozen=True)
class SpacedRow:
    """Two nodes of a cell whose named diffusions must stand apart."""
    cell: str
    first: str
    first_kinds: frozenset
    second: str
    second_kinds: frozenset
    state: str
    charge_fc: float = None
    reason: str = ""

    def nets(self):
        return (self.first, self.second)

    def key(self):
        """The row's nets, diffusions and state, the same in either order of its nodes."""
        return (self.state, frozenset(((self.first, self.first_kinds), (self.second, self.second_kinds))))

    def label(self):
        def side(net, kinds):
            return f"{net} ({'/'.join(sorted(kinds)).upper() or 'no diffusion'})"
        return f"{side(self.first, self.first_kinds)} with {side(self.second, self.second_kinds)} in {self.state}"


def parse_charge(text, where):
    if not text:
        return None
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*fC", text)
    if not match:
        raise SpecError(f"{where}: the least charge reads '{text}', not a charge in fC")
    return float(match.group(1))


def spaced_table(path=SPEC):
    """Every row of the specification's spaced-node table as (line, row), each row read and checked."""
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
        if cells[:2] == ["Cell", "Node"]:
            if cells != HEADER:
                raise SpecError(f"{path}:{number}: the spaced-node table's columns are {', '.join(HEADER)}")
            header = number
            seen = True
            continue
        if header is None or set(line.replace("|", "").strip()) <= set("-: "):
            continue
        where = f"{path}:{number}"
        if len(cells) != len(HEADER) or not all(cells[:6]):
            raise SpecError(f"{where}: a spaced-node row needs a cell, two nodes with their diffusions and a state")
        for kinds in (cells[2], cells[4]):
            if kinds not in DIFFUSIONS:
                raise SpecError(f"{where}: the diffusion '{kinds}' is not one of {', '.join(DIFFUSIONS)}")
        if not STATE.fullmatch(cells[5]):
            raise SpecError(f"{where}: the state '{cells[5]}' is not stored0 or stored1, either with a phase such as "
                            "stored0_clklow, or any")
        if cells[1] == cells[3]:
            raise SpecError(f"{where}: a spaced-node row names {cells[1]} twice")
        found.append((line.strip(), SpacedRow(cells[0], cells[1], DIFFUSIONS[cells[2]], cells[3], DIFFUSIONS[cells[4]],
                                              cells[5], parse_charge(cells[6], where), cells[7])))
    if not seen:
        raise SpecError("the specification has no spaced-node table")
    return found


def spaced_rows(cell, path=SPEC):
    """Rows of the specification's spaced-node table for one cell."""
    found = [row for _, row in spaced_table(path) if row.cell == cell]
    keys = [row.key() for row in found]
    if len(set(keys)) != len(keys):
        raise SpecError(f"the specification's spaced-node table repeats a row of {cell}")
    return found
