"""Shared parts of the signoff benches"""

import math
import os
import re
from pathlib import Path

REQUIRED = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def signoff_corner(bench, error, environment=os.environ):
    """The corner that signoff sets for a bench command, or ERROR outside signoff."""
    missing = [name for name in REQUIRED if not environment.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set. The bench runs under signoff, "
                    f"for example: signoff sim signoff/colser.toml {bench} --corner tt")
    corner = {name: environment[name] for name in REQUIRED}
    try:
        corner["vdd"] = float(corner["SIGNOFF_VDD"])
    except ValueError:
        corner["vdd"] = math.nan
    if not math.isfinite(corner["vdd"]) or corner["vdd"] <= 0:
        raise error(f"SIGNOFF_VDD reads '{corner['SIGNOFF_VDD']}', not a positive voltage")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", corner["SIGNOFF_CORNER"]):
        raise error(f"SIGNOFF_CORNER reads '{corner['SIGNOFF_CORNER']}', not a corner name")
    return corner


def kit_stdcells(error):
    """The kit's standard-cell SPICE, which holds the sg13g2_buf_1 drivers."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise error("PDK_ROOT is not set, so the kit's sg13g2_buf_1 cannot be found")
    stdcells = Path(kit) / STDCELLS
    if not stdcells.is_file():
        raise error(f"the kit's standard-cell netlist {stdcells} does not exist")
    return stdcells


def locked_max(figure, error, path):
    """The max of the one locked row that judges FIGURE (bench.name)."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as problem:
        raise error(f"cannot read the limits {path}: {problem.strerror}")
    except tomllib.TOMLDecodeError as problem:
        raise error(f"the limits {path} are not TOML: {problem}")
    rows = [row for row in limits.get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise error(f"the limits {path} need one row with a max for {figure}, and have {len(rows)} rows")
    return rows[0]["max"]
