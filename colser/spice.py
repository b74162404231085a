"""ngspice runs"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy

from colser.netlist import NetlistError, read_subcircuit

KIT = "ihp-sg13g2"

# ngspice can exit 0 after any of these, so a log line that holds one voids the run
FAILED_LINE = re.compile(r"\berror\b|\bfatal\b|\baborted\b|too small", re.IGNORECASE)


class SpiceError(Exception):
    pass


class Corner:
    def __init__(self, name, process, vdd, temp):
        self.name, self.process, self.vdd, self.temp = name, process, float(vdd), float(temp)

    def header(self):
        return [f".lib cornerMOSlv.lib mos_{self.process}", f".temp {self.temp:g}", ".option reltol=1e-4"]


def read_corners(path):
    """The corners of a signoff limits file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: {error}")
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"]))
        except KeyError as error:
            raise SpiceError(f"{path}: a corner has no {error.args[0]}")
    if not corners:
        raise SpiceError(f"{path} names no corner")
    return corners


def subckt_ports(path, cell):
    """The port order of CELL in a SPICE file."""
    try:
        ports = read_subcircuit(path, cell).ports
    except NetlistError as error:
        raise SpiceError(str(error))
    if not ports:
        raise SpiceError(f"{path}: {cell} has no ports")
    return ports


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return path


def prepare(folder):
    """A run folder with the kit's .spiceinit, which ngspice reads from its working folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_spiceinit(), folder / ".spiceinit")
    return folder


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_ngspice(circuit, log):
    """Run one batch deck in its own folder on one thread and return the log text."""
    circuit, log = Path(circuit), Path(log)
    try:
        with log.open("w") as handle:
            result = subprocess.run(["ngspice", "-b", circuit.name], cwd=circuit.parent, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment())
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    text = log.read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines() if FAILED_LINE.search(line)]
    if result.returncode != 0 or failed:
        first = failed[0] if failed else "no error line"
        raise SpiceError(f"{circuit}: ngspice exited with {result.returncode} ({first}); see {log}")
    return text


def run(folder, name, deck):
    """Run one batch deck in its folder and return the columns that it wrote with wrdata."""
    folder = Path(folder)
    circuit, data = folder / f"{name}.cir", folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    circuit.write_text(deck.replace("{data}", data.name))
    run_ngspice(circuit, folder / f"{name}.log")
    return read_data(data)


def read_data(path):
    """Columns of a wrdata file with a header line, keyed by lower-case vector name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise SpiceError(f"{path} was not written")
    except UnicodeDecodeError:
        raise SpiceError(f"{path} is not a text file")
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data")
    names = lines[0].split()
    if not names:
        raise SpiceError(f"{path} has no header line")
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise SpiceError(f"{path}:{number}: {len(row)} values under {len(names)} names")
    try:
        values = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SpiceError(f"{path} holds a line that is not numbers")
    if not numpy.isfinite(values).all():
        raise SpiceError(f"{path} holds a value that is not finite")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def control(vectors, analysis):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=7", analysis, f"wrdata {{data}} {' '.join(vectors)}", ".endc", ".end", ""])
