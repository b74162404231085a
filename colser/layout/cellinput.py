"""Generator input reader."""

import tomllib

KEYS = {"cell", "kind", "tracks", "variant", "pairs", "unpaired", "pins"}


class InputError(Exception):
    pass


def read_input(path, cell, circuit=None):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")
    except UnicodeDecodeError:
        raise InputError(f"{path} is not a text file")
    unknown = set(data) - KEYS
    if unknown:
        raise InputError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("cell", "kind", "tracks", "pairs"):
        if key not in data:
            raise InputError(f"{path}: '{key}' is missing")
    if data["cell"] != cell:
        raise InputError(f"{path} describes {data['cell']}, not {cell}")
    if data["kind"] not in ("row", "slice", "block"):
        raise InputError(f"{path}: kind must be 'row', 'slice' or 'block'")
    if not isinstance(data["tracks"], int) or data["tracks"] < 9:
        raise InputError(f"{path}: tracks must be a whole number of at least 9")
    if data["kind"] == "row" and data["tracks"] != 9:
        raise InputError(f"{path}: a row cell is 9 tracks high")
    variant = data.get("variant", "")
    if data["kind"] == "slice" and variant not in ("a", "b", "through"):
        raise InputError(f"{path}: a slice needs variant 'a', 'b' or 'through'")
    if data["kind"] in ("row", "block") and variant:
        raise InputError(f"{path}: a {data['kind']} cell has no pin variant")
    pairs = data["pairs"]
    if not isinstance(pairs, list) or not all(isinstance(p, list) and len(p) == 2 and all(isinstance(n, str) for n in p) for p in pairs):
        raise InputError(f"{path}: pairs must be a list of two-net lists")
    seen = [net for pair in pairs for net in pair]
    if len(set(seen)) != len(seen):
        raise InputError(f"{path}: a net is in two pairs")
    unpaired = data.get("unpaired", "")
    if not isinstance(unpaired, str):
        raise InputError(f"{path}: unpaired gives the reason, as text, why the cell has no redundant pair")
    if pairs and unpaired:
        raise InputError(f"{path}: a cell with pairs is not unpaired")
    if not pairs and not unpaired.strip():
        raise InputError(f"{path}: pairs is empty, and a cell without redundant pairs must say why in 'unpaired'")
    pins = data.get("pins", {})
    if not isinstance(pins, dict) or not all(isinstance(v, int) and not isinstance(v, bool) for v in pins.values()):
        raise InputError(f"{path}: pins maps a port to a track number")
    if circuit is not None:
        nets = circuit.nets()
        for net in seen:
            if net not in nets:
                raise InputError(f"{path}: pair net {net} is not in the netlist")
        for port in pins:
            if port not in circuit.ports:
                raise InputError(f"{path}: pin {port} is not a port")
    return {"cell": cell, "kind": data["kind"], "tracks": data["tracks"], "variant": variant,
            "pairs": [tuple(p) for p in pairs], "unpaired": unpaired.strip(), "pins": pins}
