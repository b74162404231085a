"""Shapes that differ between two drawings of a cell"""

import argparse
import sys

from colser.layout.template import LAYERS

NAMES = {value: name for name, value in LAYERS.items()}


class MovedError(Exception):
    pass


def shapes(path, cell):
    import gdstk

    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise MovedError(f"cannot read {path}: {error}")
    found = [item for item in library.cells if item.name == cell]
    if not found:
        raise MovedError(f"{path} has no cell {cell}")
    result = set()
    for polygon in found[0].polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layer = NAMES.get((polygon.layer, polygon.datatype), f"{polygon.layer}/{polygon.datatype}")
        result.add((layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return result


def compare(before, after):
    """Shapes only in BEFORE and only in AFTER, each sorted by layer and place."""
    return sorted(before - after), sorted(after - before)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m colser.moved")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("cell")
    parser.add_argument("--most", type=int, default=5)
    arguments = parser.parse_args(argv)
    try:
        gone, new = compare(shapes(arguments.before, arguments.cell), shapes(arguments.after, arguments.cell))
    except MovedError as error:
        print(f"moved: {error}", file=sys.stderr)
        return 1
    print(f"moved: {len(gone)} shapes of {arguments.before} are not in {arguments.after}, which has {len(new)} new ones")
    for layer, x0, y0, x1, y1 in new[:arguments.most]:
        print(f"moved: {layer} now at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
