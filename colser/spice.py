"""ngspice runs"""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy

KIT = "ihp-sg13g2"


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
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise SpiceError(f"{path} is not a text file")
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            if not ports:
                raise SpiceError(f"{path}: {cell} has no ports")
            return ports
    raise SpiceError(f"{path} holds no subcircuit {cell}")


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


def run(folder, name, deck, steps=2_000_000):
    """Run one batch deck in its folder and return the columns that it wrote with wrdata."""
    folder = Path(folder)
    deck_path = folder / f"{name}.cir"
    data_path = folder / f"{name}.dat"
    log_path = folder / f"{name}.log"
    if data_path.exists():
        data_path.unlink()
    deck_path.write_text(deck.replace("{data}", data_path.name))
    result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name], cwd=folder,
                            env=environment(), stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        problem = next((line for line in log.splitlines() if "error" in line.lower()), f"exit {result.returncode}")
        raise SpiceError(f"{deck_path}: ngspice failed: {problem.strip()}")
    return read_data(data_path)


def read_data(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise SpiceError(f"{path} was not written")
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data")
    names = lines[0].split()
    try:
        values = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SpiceError(f"{path} holds a line that is not numbers")
    if values.ndim != 2 or values.shape[1] != len(names):
        raise SpiceError(f"{path}: rows do not match the header")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def control(vectors, analysis):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=7", analysis, f"wrdata {{data}} {' '.join(vectors)}", ".endc", ".end", ""])
