"""Upset results"""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

# Double-exponential hit, charge in fC
RISE = 10e-12
FALL = 100e-12
TOP_FC = 1000.0

# Rectangular hit, durations in ps
RECT_AMPS = 10e-3
RECT_PS = (50, 500, 5000)

# Stored states of each cell that the upset bench strikes
STATES = {
    "hzlat_1": ("stored0", "stored1"),
    "hzdff_1": ("stored0_clklow", "stored0_clkhigh", "stored1_clklow", "stored1_clkhigh"),
}

RECT_COLUMNS = [f"rect_{duration}ps" for duration in RECT_PS]
COLUMNS = ["corner", "state", "node", "level_v", "push", "peak_v", "qcrit_fc", "qcrit_bound", "hit_1000fc"] + \
          RECT_COLUMNS + ["miss"]
PUSHES = ("down", "up")
PAIR = re.compile(r"[^\s/]+/[^\s/]+")


class StrikesError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    pairs: tuple = ()
    output: bool = False
    peaks: tuple = ()

    # Count only the storage groups. An output copy that alone reads wrong at the read is recorded but
    # is not a flip, since the stored value is intact.
    @property
    def flip(self):
        return bool(self.pairs)

    @property
    def peak(self):
        return self.peaks[0] if self.peaks else 0.0

    def describe(self):
        parts = ["/".join(pair) for pair in self.pairs] + (["output"] if self.output else [])
        return " ".join(parts) or "held"


def read_outcome(text):
    """The outcome that describe wrote as text, or None where the text is not one."""
    if text == "held":
        return Outcome()
    words = text.split(" ")
    output = words[-1] == "output"
    pairs = words[:-1] if output else words
    if not all(PAIR.fullmatch(word) for word in pairs) or len(set(pairs)) != len(pairs):
        return None
    if not pairs and not output:
        return None
    return Outcome(tuple(tuple(word.split("/")) for word in pairs), output)


def direction(sign):
    return "down" if sign < 0 else "up"


# Writing

def result_row(corner, state, node, level, sign, charge, top, rects):
    """One results row: the level in volts, the push sign, the critical charge or None, the 1000 fC outcome
    and the rectangular outcomes by duration."""
    if (charge is not None) != top.flip:
        raise StrikesError(f"{node} in {state}: the critical charge is {charge}, "
                           f"but the {TOP_FC:g} fC hit reads '{top.describe()}'")
    outcomes = [top] + [rects[duration] for duration in RECT_PS]
    for outcome in outcomes:
        if read_outcome(outcome.describe()) != Outcome(outcome.pairs, outcome.output):
            raise StrikesError(f"{node} in {state}: the outcome '{outcome.describe()}' cannot be read back")
    return {
        "corner": corner, "state": state, "node": node,
        "level_v": f"{level:.4f}",
        "push": direction(sign),
        "peak_v": f"{top.peak:.4f}",
        "qcrit_fc": f"{TOP_FC if charge is None else charge:.2f}",
        "qcrit_bound": 1 if charge is None else 0,
        "hit_1000fc": top.describe(),
        **{column: rects[duration].describe() for duration, column in zip(RECT_PS, RECT_COLUMNS)},
        "miss": "yes" if any(outcome.flip for outcome in outcomes) else "no",
    }


def write_results(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(table)


# Reading

# The charge is None where the top charge held
@dataclass(frozen=True)
class Result:
    state: str
    node: str
    push: str
    level: float
    peak: float
    charge: float
    top: Outcome
    rects: dict


def read_number(row, column, where):
    try:
        value = float(row[column])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise StrikesError(f"{where}: {column} reads '{row[column]}'")
    return value


def read_row(row, corner, states, where):
    """The result of one row, with its charge, bound and miss checked against its outcomes."""
    if None in row or None in row.values():
        raise StrikesError(f"{where}: the row does not have the {len(COLUMNS)} fields of the header")
    if row["corner"] != corner:
        raise StrikesError(f"{where}: the corner is '{row['corner']}', not {corner}")
    if row["state"] not in states:
        raise StrikesError(f"{where}: the state '{row['state']}' is not one of {', '.join(states)}")
    if not row["node"]:
        raise StrikesError(f"{where}: the node is empty")
    if row["push"] not in PUSHES:
        raise StrikesError(f"{where}: the push reads '{row['push']}', not {' or '.join(PUSHES)}")

    # Read every number, so that a garbled row fails even where its figure is not shown
    level, peak, charge = (read_number(row, column, where) for column in ("level_v", "peak_v", "qcrit_fc"))
    if row["qcrit_bound"] not in ("0", "1"):
        raise StrikesError(f"{where}: qcrit_bound reads '{row['qcrit_bound']}', not 0 or 1")
    outcomes = {}
    for column in ["hit_1000fc"] + RECT_COLUMNS:
        outcomes[column] = read_outcome(row[column])
        if outcomes[column] is None:
            raise StrikesError(f"{where}: {column} reads '{row[column]}'")
    top = outcomes["hit_1000fc"]
    rects = {duration: outcomes[column] for duration, column in zip(RECT_PS, RECT_COLUMNS)}

    # Check the bound, the charge and the miss against the flips
    bound = row["qcrit_bound"] == "1"
    if bound == top.flip:
        raise StrikesError(f"{where}: qcrit_bound is {row['qcrit_bound']}, but the {TOP_FC:g} fC hit "
                           f"reads '{row['hit_1000fc']}'")
    if bound and charge != TOP_FC:
        raise StrikesError(f"{where}: qcrit_bound is 1, but qcrit_fc reads {row['qcrit_fc']}, not {TOP_FC:.2f}")
    if not bound and not 0 < charge <= TOP_FC:
        raise StrikesError(f"{where}: qcrit_fc reads {row['qcrit_fc']}, outside 0 to {TOP_FC:g} fC")
    miss = "yes" if any(outcome.flip for outcome in outcomes.values()) else "no"
    if row["miss"] != miss:
        raise StrikesError(f"{where}: miss reads '{row['miss']}', but the hits give '{miss}'")
    return Result(row["state"], row["node"], row["push"], level, peak, None if bound else charge, top, rects)


def read_results(path, corner, states):
    """Every row of one corner's upset results, in the file's order."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            columns = reader.fieldnames
    except OSError as error:
        raise StrikesError(f"cannot read the upset results {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise StrikesError(f"the upset results {path} are not a text file")
    if columns != COLUMNS:
        raise StrikesError(f"{path}: the columns {columns} are not those of the upset bench ({', '.join(COLUMNS)})")
    if not rows:
        raise StrikesError(f"{path} holds no strike")

    found, seen = [], set()
    for number, row in enumerate(rows, 2):
        where = f"{path}, line {number}"
        result = read_row(row, corner, states, where)
        key = (result.node, result.state, result.push)
        if key in seen:
            raise StrikesError(f"{where}: {result.node} pushed {result.push} is listed twice for {result.state}")
        seen.add(key)
        found.append(result)

    # Check that every node is struck in every state
    for node in dict.fromkeys(result.node for result in found):
        struck = {result.state for result in found if result.node == node}
        missing = [state for state in states if state not in struck]
        if missing:
            raise StrikesError(f"{path}: {node} has no row for {', '.join(missing)}")
    return found
